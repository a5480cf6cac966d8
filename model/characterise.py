#!/usr/bin/env python3
"""Model bench: characterise THEDA's blocks at the corner, fit the model, and run it in Icarus.

Each part makes the same fit. The main part compares the closed-loop bandwidth at gain 50 and the
THD at 50 and 10 Hz with the transistors. --part checks compares where no fit looked (bandwidth at
gain 10, rejection at 10 kHz and 1 kHz, noise), and --part bandwidth the gain-50 bandwidth alone."""

import argparse
import glob
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import fit

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

CM_NOMINAL = 1.2
REFERENCE_HZ = 200.0
BANDWIDTH_TONES = 25
BANDWIDTH_INPUT = 1.0e-3
# Gain 10 runs the model at a 50 ns step, since at its default 500 ns the backward-Euler step
# itself moves a 60 kHz corner; its reference tone lies well below that corner and well above
# the gates' own corner, and the sweep spans half to twice the transistors' bandwidth.
BANDWIDTH10_STEP_NS = 50.0
BANDWIDTH10_UPDATE_NS = 50.0
REFERENCE10_HZ = 2000.0
BANDWIDTH10_TONES = 13
GATES_HZ = 10000.0
REJECTION_HZ = (50.0, 10000.0)
REJECTION_INPUT = 1.0e-3
REJECTION_RIPPLE = 10.0e-3
# the rejection that no fit uses, from the psrr and cmrr decks at gain 50 and common mode 1.2 V
CHECK_HZ = 1000.0
CHECK_UPDATE_NS = 500.0
CHECK_SETTLE_CYCLES = 10
NOISE_TOP_HZ = 1000.0
# the specification's load, as in the bench fixture
LOAD_CAP = 10.0e-12
DISTORTION_HZ = (50.0, 10.0)
DISTORTION_CYCLES = 5
DISTORTION_PER_CYCLE = 400
DISTORTION_SETTLE_S = 0.1
# a slow sine needs no finer drive than the model's own step
DISTORTION_UPDATE_NS = 500.0
# Noise record: the model with its noise on at a 50 us step and a 100 us noise step, OUT averaged
# over 250 us samples. The band's lowest octave holds few spectral lines, so the record is long and
# the Welch segments are 4 s.
NOISE_STEP_NS = 50000.0
NOISE_HOLD_NS = 100000.0
NOISE_SETTLE_S = 0.05
NOISE_SECONDS = 16.0
NOISE_SAMPLE_S = 250.0e-6
NOISE_SEGMENT_S = 4.0
NOISE_BAND_HZ = (0.5, 150.0)
NGSPICE_TIMEOUT_S = 1200
ICARUS_TIMEOUT_S = 1200


class BenchError(Exception):
    pass


# ngspice

def spiceinit(work):
    """The kit's compiled devices, one thread, written where ngspice starts."""
    osdi = sorted(glob.glob(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not osdi:
        raise BenchError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(work, name, outputs, values):
    """Fill in a characterisation deck, run it, and check that it wrote its outputs."""
    text = (MODEL / "char" / f"{name}.sp").read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise BenchError(f"{name}.sp keeps a placeholder after filling in")
    (work / f"{name}.sp").write_text(text)
    run_deck(work, name, outputs)


def run_deck(work, name, outputs):
    """Run work/NAME.sp in ngspice and check that it wrote its outputs."""
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        try:
            # the bench fixture includes its common part through $ROOT, as under signoff
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S,
                                    env=dict(os.environ, ROOT=str(ROOT)))
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice {name}.sp ran past {NGSPICE_TIMEOUT_S} s")
    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lower().startswith("error") or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or errors:
        shown = "\n".join(errors[:5]) or "\n".join(lines[-5:])
        raise BenchError(f"ngspice {name}.sp failed (exit {result.returncode}):\n{shown}")
    for output in outputs:
        if not (work / output).is_file():
            raise BenchError(f"ngspice {name}.sp wrote no {output}")


def read_op(path):
    values = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise fit.FitError(f"{path}: garbled line {line!r}")
    for name in ("v(xdut.gp)", "v(xdut.gn)", "v(out)", "v(out)-v(ref)"):
        if name not in values:
            raise fit.FitError(f"{path} has no {name}")
    return values


# fits

def miller_capacitors(netlist):
    """The cap_cmim instances of theda_out that touch OUT, as lines for miller.sp."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found = False, []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "theda_out"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and "cap_cmim" in (field.lower() for field in fields):
            model = [field.lower() for field in fields].index("cap_cmim")
            if model != 3:
                raise BenchError(f"a cap_cmim line of theda_out does not read 'name plus minus cap_cmim': {line}")
            if "out" in (fields[1].lower(), fields[2].lower()):
                sizes = " ".join(fields[4:])
                found.append(f"{fields[0]} miller 0 cap_cmim {sizes}")
    if not found:
        raise BenchError(f"the netlist {netlist} has no cap_cmim on OUT inside theda_out")
    return "\n".join(found)


def fit_blocks(work, vdd):
    deck = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT}
    simulate(work, "closed", ["op.txt", "output.txt", "closed_ac.txt", "closed10_ac.txt", "divider.txt",
                              "rejection.txt", "swing.txt"], deck)
    op = read_op(work / "op.txt")
    simulate(work, "ports", ["port1.txt", "port2.txt", "port1_ac.txt", "port2_ac.txt"],
             dict(deck, GP=op["v(xdut.gp)"], GN=op["v(xdut.gn)"]))
    simulate(work, "gates", ["gates.txt"], dict(deck, GP=op["v(xdut.gp)"], GN=op["v(xdut.gn)"], OUT=op["v(out)"],
                                                HZ=GATES_HZ))
    simulate(work, "open", ["open_ac.txt"], deck)
    simulate(work, "noise", ["noise.txt"], deck)
    simulate(work, "miller", ["miller.txt"],
             {"HEADER": deck["HEADER"], "CAPACITORS": miller_capacitors(deck["NETLIST"])})

    parameters = {}

    # The port currents leave the Gm stage at GP and GN, and their sum is the current into the gates.
    # Port 1 pulls it down as its input rises and port 2 pushes it up.
    port1 = fit.read_table(work / "port1.txt", ["v-sweep", "igp", "ign"])
    port2 = fit.read_table(work / "port2.txt", ["v-sweep", "igp", "ign"])
    # A lone port's sweep moves the common current of the X and Y mirrors, whose even-order response
    # the loop cancels, since the two ports' currents balance there. Only the odd part is kept.
    curves = {name: fit.swept_curve(*fit.odd_part(table["v-sweep"], table["igp"] + table["ign"], name), name)
              for name, table in (("port1", port1), ("port2", port2))}
    gm1 = -fit.value_at(curves["port1"][0], curves["port1"][2], 0.0)
    gm2 = fit.value_at(curves["port2"][0], curves["port2"][2], 0.0)
    if gm1 <= 0 or gm2 <= 0:
        raise fit.FitError("a port's current does not move the gates the way the loop needs")

    # divider in the loop
    divider = fit.read_records(work / "divider.txt", "divider", 1)
    for setting in (0.0, 1.0):
        if setting not in divider:
            raise fit.FitError(f"divider.txt has no setting {setting:.0f}")
    parameters.update(RATIO10=divider[0.0][0], RATIO50=divider[1.0][0])

    # output stage under the load, about the gates' bias at gain 50
    output = fit.read_table(work / "output.txt", ["vg", "iout", "vo"])
    curves["output"] = fit.swept_curve(output["vg"], output["iout"], "output")
    gate_bias = 0.5 * (op["v(xdut.gp)"] + op["v(xdut.gn)"])
    output_gm = fit.value_at(curves["output"][0], curves["output"][2], gate_bias)
    if output_gm >= 0:
        raise fit.FitError("the output current does not fall as the gates rise")
    load_res = float(np.polyfit(output["iout"], output["vo"], 1)[0])
    if load_res <= 0:
        raise fit.FitError("the output's load is not a positive resistance")
    # at the bias the ports' current balances the gates' own, with port 2 at the offset
    offset = op["v(out)-v(ref)"] / parameters["RATIO50"]
    gate_current = fit.value_at(curves["port1"][0], curves["port1"][1], 0.0) \
        + fit.value_at(curves["port2"][0], curves["port2"][1], offset)

    # gates' conductance from the open-loop gain, their capacitance from their own admittance
    miller = fit.read_records(work / "miller.txt", "miller", 0)
    miller_cap = next(iter(miller))
    open_loop = fit.read_table(work / "open_ac.txt", ["gain_re", "gain_im"])
    open_magnitude = np.hypot(open_loop["gain_re"], open_loop["gain_im"])
    gate_conductance = gm1 * -output_gm * load_res / open_magnitude[0]
    gate_cap = fit.gate_capacitance(fit.read_records(work / "gates.txt", "gates", 2), GATES_HZ)

    # The mirrors lag each port's current; one pole each, matched at the open loop's gain-10 crossover,
    # where that lag sets the margin.
    crossover = fit.crossing(open_loop["frequency"], open_magnitude, 10.0)
    for port in ("port1", "port2"):
        response = fit.read_table(work / f"{port}_ac.txt", ["current_re", "current_im"])
        parameters[f"{port.upper()}_POLE_HZ"] = fit.lag_pole(response["frequency"], response["current_re"] +
                                                             1j * response["current_im"], crossover)
    parameters.update(MILLER_CAP=miller_cap, GATE_CAP=gate_cap, GATE_CONDUCTANCE=gate_conductance,
                      GATE_BIAS=gate_bias, GATE_CURRENT=gate_current, LOAD_RES=load_res, LOAD_CAP=LOAD_CAP)

    # rejection, input-referred at gain 50
    rejection = {}
    for source in ("dm", "cm", "vdd", "vss"):
        records = fit.read_records(work / "rejection.txt", source, 2)
        for hz in REJECTION_HZ:
            if hz not in records:
                raise fit.FitError(f"rejection.txt has no {source} at {hz:g} Hz")
        rejection[source] = {hz: complex(*records[hz]) for hz in REJECTION_HZ}
    referred = {}
    for source in ("cm", "vdd", "vss"):
        referred[source] = {hz: rejection[source][hz] / rejection["dm"][hz] for hz in REJECTION_HZ}
        gain, s1, s2 = fit.fit_rejection(REJECTION_HZ[0], referred[source][REJECTION_HZ[0]],
                                         REJECTION_HZ[1], referred[source][REJECTION_HZ[1]])
        name = source.upper()
        parameters.update({f"{name}_GAIN": gain, f"{name}_S1": s1, f"{name}_S2": s2})
    parameters.update(CM_NOM=CM_NOMINAL, VDD_NOM=vdd)

    # input noise
    noise = fit.read_table(work / "noise.txt", ["density"])
    white, flicker = fit.fit_noise(noise["frequency"], noise["density"], NOISE_TOP_HZ)
    parameters.update(NOISE_WHITE=white, NOISE_FLICKER=flicker)

    # swing at gain 10, driven past full scale both ways
    swing = fit.read_records(work / "swing.txt", "swing", 1)
    if len(swing) != 2:
        raise fit.FitError("swing.txt needs one low and one high drive")
    low, high = (swing[key][0] for key in sorted(swing))
    if not 0.0 <= low < high <= vdd:
        raise fit.FitError(f"the output swing {low:.3f} to {high:.3f} V is not inside the rails")
    parameters.update(OUT_LOW=low, OUT_HIGH=high)

    transistor_bandwidth = {}
    for setting, table, reference_hz in ((50, "closed_ac.txt", REFERENCE_HZ), (10, "closed10_ac.txt", REFERENCE10_HZ)):
        closed = fit.read_table(work / table, ["gain_re", "gain_im"])
        transistor_bandwidth[setting] = fit.bandwidth(closed["frequency"],
                                                      np.hypot(closed["gain_re"], closed["gain_im"]), reference_hz)
    transistor_psrr = {source: -20.0 * math.log10(abs(referred[source][REJECTION_HZ[1]]))
                       for source in ("vdd", "vss")}
    gain50 = parameters["RATIO50"] * gm1 / gm2
    return parameters, curves, gain50, transistor_bandwidth, transistor_psrr


def write_parameters(path, parameters, curves, corner, noise=False):
    # The tones and the distortion record measure the noise-free response, so the noise is left out.
    chosen = parameters if noise else dict(parameters, NOISE_WHITE=0.0, NOISE_FLICKER=0.0)
    overrides = ", ".join([f".{name}({value:.9g})" for name, value in chosen.items()] + [f'.CURVES("{curves}")'])
    path.write_text(f"// generated by model/characterise.py at corner {corner}\n"
                    f"`define THEDA_FIT {overrides}\n")


def write_model_curves(path, curves, corner, vdd):
    fit.write_curves(path, curves, [f"THEDA model curves, generated by model/characterise.py at corner {corner}, "
                                    f"{vdd:g} V",
                                    "port1, port2: current into the output gates (A) against the port's input (V)",
                                    "output: output current under the load (A) against the gates' mean voltage (V)",
                                    "columns: curve x y dy/dx"])


# the model in Icarus

def compile_model(work, binary="theda_char_tb.vvp", step_ns=None, noise_step_ns=None):
    """Compile the model bench with work's theda_fit.svh, at the model's own steps or at step_ns (and
    noise_step_ns, by default the same)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    step = [] if step_ns is None else [f"-DTHEDA_STEP_NS={step_ns}", f"-DTHEDA_NOISE_STEP_NS={noise_step_ns or step_ns}"]
    run = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(work)] + step +
                         ["-s", "theda_char_tb", "-o", str(work / binary), str(MODEL / "theda.sv"),
                          str(MODEL / "theda_char_tb.sv")], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{run.stdout}{run.stderr}")


def run_model(work, mode, record, arguments, binary="theda_char_tb.vvp"):
    plusargs = [f"+mode={mode}", f"+out={record}"] + [f"+{key}={value}" for key, value in arguments.items()]
    try:
        run = subprocess.run(["vvp", "-n", binary] + plusargs, cwd=work, capture_output=True,
                             text=True, timeout=ICARUS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model's {mode} run went past {ICARUS_TIMEOUT_S} s")
    (work / f"{mode}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or f"{mode} done" not in run.stdout or "error" in (run.stdout + run.stderr).lower():
        raise BenchError(f"the model's {mode} run failed:\n{(run.stdout + run.stderr)[-800:]}")
    return fit.read_table(work / record, ["segment", "freq", "time", "drive", "out"])


def segment_gain(table, segment):
    keep = table["segment"] == segment
    if not np.any(keep):
        raise fit.FitError(f"the model's record has no segment {segment}")
    freq = float(table["freq"][keep][0])
    time = table["time"][keep]
    cycles = round((time[-1] - time[0] + float(np.median(np.diff(time)))) * freq)
    drive = fit.tone(time, table["drive"][keep], freq, cycles)
    out = fit.tone(time, table["out"][keep], freq, cycles)
    return freq, out / drive


def model_bandwidth(work, estimate_hz, vdd, setting=50):
    if setting == 50:
        record, binary = "bandwidth.txt", "theda_char_tb.vvp"
        sweep = {"reference_hz": REFERENCE_HZ, "low_hz": estimate_hz / 4.0, "high_hz": estimate_hz * 4.0,
                 "tones": BANDWIDTH_TONES}
    else:
        record, binary = "bandwidth10.txt", "theda_char_tb_fine.vvp"
        sweep = {"reference_hz": REFERENCE10_HZ, "low_hz": estimate_hz / 2.0, "high_hz": estimate_hz * 2.0,
                 "tones": BANDWIDTH10_TONES, "update_ns": BANDWIDTH10_UPDATE_NS}
    table = run_model(work, "bandwidth", record,
                      dict(sweep, amplitude=BANDWIDTH_INPUT, vdd=vdd, g50=int(setting == 50)), binary)
    _, reference = segment_gain(table, 0)
    freq, gain = zip(*(segment_gain(table, segment) for segment in range(1, sweep["tones"] + 1)))
    magnitude = np.abs(np.array(gain))
    if magnitude[0] < abs(reference) / math.sqrt(2):
        raise fit.FitError("the model's response is already 3 dB down at the sweep's first tone")
    return fit.crossing(np.array(freq), magnitude, abs(reference) / math.sqrt(2))


def model_rejection(work, freq, vdd, settle_cycles=40, update_ns=100.0):
    """The model's input-referred rejection in dB at freq, gain 50: {"vdd", "vss", "cm"}."""
    table = run_model(work, "rejection", f"rejection_model_{freq:g}hz.txt",
                      {"freq": freq, "amplitude": REJECTION_INPUT, "ripple": REJECTION_RIPPLE, "vdd": vdd,
                       "settle_cycles": settle_cycles, "update_ns": update_ns})
    _, signal = segment_gain(table, 0)
    return {source: 20.0 * math.log10(abs(signal) / abs(segment_gain(table, segment)[1]))
            for segment, source in ((1, "vdd"), (2, "vss"), (3, "cm"))}


def model_noise(work, parameters, curves, corner, gain, vdd):
    """Input-referred rms noise of a seeded model record in the band, at gain 50."""
    folder = work / "noise_record"
    folder.mkdir(exist_ok=True)
    write_parameters(folder / "theda_fit.svh", parameters, curves, corner, noise=True)
    compile_model(folder, step_ns=NOISE_STEP_NS, noise_step_ns=NOISE_HOLD_NS)
    table = run_model(folder, "noise", "noise_record.txt",
                      {"settle_s": NOISE_SETTLE_S, "seconds": NOISE_SECONDS, "sample_s": NOISE_SAMPLE_S,
                       "vdd": vdd, "update_ns": NOISE_STEP_NS})
    expected = round(NOISE_SECONDS / NOISE_SAMPLE_S)
    if table["out"].size != expected:
        raise fit.FitError(f"the noise record holds {table['out'].size} samples, not {expected}")
    return fit.band_noise(table["out"], NOISE_SAMPLE_S, NOISE_SEGMENT_S, *NOISE_BAND_HZ) / gain


def model_distortion(work, gain, freq, vdd):
    table = run_model(work, "distortion", f"distortion_{freq:g}hz.txt",
                      {"freq": freq, "amplitude": 0.5 / gain, "settle_s": DISTORTION_SETTLE_S,
                       "cycles": DISTORTION_CYCLES, "per_cycle": DISTORTION_PER_CYCLE, "vdd": vdd,
                       "update_ns": DISTORTION_UPDATE_NS})
    if table["out"].size != DISTORTION_CYCLES * DISTORTION_PER_CYCLE:
        raise fit.FitError(f"the distortion record holds {table['out'].size} samples, "
                           f"not {DISTORTION_CYCLES * DISTORTION_PER_CYCLE}")
    swing = np.max(table["out"]) - np.min(table["out"])
    if abs(swing - 1.0) > 0.05:
        raise fit.FitError(f"the distortion record swings {swing:.3f} Vpp, not 1 Vpp")
    return fit.thd(table["out"], DISTORTION_CYCLES)


def bench_variant(bench, name, replacements=(), curves=True):
    """A bench deck on the corner's netlist, as text: its title line replaced by the header and netlist,
    each (old, new, count) replacement made exactly count times, and with curves=False its datasheet
    curves (from a '* curve' line to .endc) left out."""
    path = ROOT / "benches" / f"{bench}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if not curves:
        starts = [index for index, line in enumerate(lines) if line.startswith("* curve")]
        ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
        if len(starts) != 1 or len(ends) != 1 or starts[0] > ends[0]:
            raise BenchError(f"{path} has no single curve section before its .endc")
        lines = lines[:starts[0]] + lines[ends[0]:]
    text = "\n".join([f"THEDA model bench: the {bench} deck on the corner's netlist ({name})",
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"] + lines[1:]) + "\n"
    for old, new, count in replacements:
        if text.count(old) != count:
            raise BenchError(f"{path} holds '{old}' {text.count(old)} times, not {count}")
        text = text.replace(old, new)
    return text


def run_variant(work, name, text, figures):
    """Run a deck variant and read each figure's printed values, in order: {figure: [values]}."""
    (work / f"{name}.sp").write_text(text)
    run_deck(work, name, [])
    return {figure: fit.read_printed(work / f"{name}.log", figure, count) for figure, count in figures.items()}


def transistor_distortion(work):
    """THD of the transistors at each distortion frequency, from the thd bench's own deck."""
    values = run_variant(work, "thd", bench_variant("thd", "whole"), {"thd_db": 1, "thd10_db": 1})
    return {50.0: values["thd_db"][0], 10.0: values["thd10_db"][0]}


def transistor_rejection(work):
    """Input-referred PSRR from each rail and CMRR at CHECK_HZ, gain 50, CM 1.2 V, from the psrr and cmrr
    decks cut down to that one setting."""
    hz = f"{CHECK_HZ:g}"
    psrr = bench_variant("psrr", f"{hz} Hz, gain 50", [("foreach setting 0 1", "foreach setting 1", 1),
                                                      ("foreach hz 50 10k", f"foreach hz {hz}", 1),
                                                      ("if $hz = 50", f"if $hz = {hz}", 1)], curves=False)
    cmrr = bench_variant("cmrr", f"{hz} Hz, gain 50, CM 1.2 V", [("foreach setting 0 1", "foreach setting 1", 1),
                                                                ("foreach level 0.8 1.2 1.6", "foreach level 1.2", 1),
                                                                ("ac lin 1 50 50", f"ac lin 1 {hz} {hz}", 2)],
                         curves=False)
    vdd, vss = run_variant(work, "psrr_check", psrr, {"psrr_db": 2})["psrr_db"]
    (cm,) = run_variant(work, "cmrr_check", cmrr, {"cmrr_db": 1})["cmrr_db"]
    return {"vdd": vdd, "vss": vss, "cm": cm}


def transistor_noise(work):
    """Input-referred noise in the band at gain 50, from the noise bench's own deck."""
    return run_variant(work, "noise_check", bench_variant("noise", "whole"), {"vn_uvrms": 1})["vn_uvrms"][0] * 1e-6


def print_bandwidth(setting, model, transistor):
    """The closed-loop bandwidth at a gain setting, model and transistors, and the model's error."""
    name = "bw" if setting == 50 else f"bw{setting}"
    print(f"{name}_err_pct = {100.0 * abs(model - transistor) / transistor:.4g}")
    print(f"{name}_khz = {model / 1e3:.5g}")
    print(f"{name}_transistor_khz = {transistor / 1e3:.5g}")


def print_distortion(model, transistor):
    """THD of 1 Vpp at 50 and 10 Hz, model and transistors, and the gaps."""
    for freq, name in ((50.0, "thd"), (10.0, "thd10")):
        print(f"{name}_db = {model[freq]:.4g}")
        print(f"{name}_transistor_db = {transistor[freq]:.4g}")
        print(f"{name}_gap_db = {abs(model[freq] - transistor[freq]):.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--part", choices=("main", "checks", "bandwidth"), default="main",
                        help="gain-50 bandwidth and THD (default), the checks where no fit looked, or the "
                             "gain-50 bandwidth alone")
    arguments = parser.parse_args()

    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT"]
    missing = [name for name in needed if not os.environ.get(name)]
    work = arguments.work or os.environ.get("SIGNOFF_DIR")
    if missing or not work:
        raise BenchError("missing from the environment: " + " ".join(missing + ([] if work else ["SIGNOFF_DIR"])))
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]

    spiceinit(work)
    parameters, curves, gain50, transistor_bandwidth, transistor_psrr = fit_blocks(work, vdd)
    write_model_curves(work / "theda_curves.txt", curves, corner, vdd)
    write_parameters(work / "theda_fit.svh", parameters, work / "theda_curves.txt", corner)
    compile_model(work)
    with open(work / "parameters.txt", "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")
    print(f"model bench: gate capacitance {parameters['GATE_CAP'] * 1e12:.4g} pF from the admittance of GP and GN "
          f"at {GATES_HZ:g} Hz with OUT moved alike (model/char/gates.sp on the corner's netlist)")
    print(f"gate_cap_pf = {parameters['GATE_CAP'] * 1e12:.4g}")

    if arguments.part in ("main", "bandwidth"):
        print_bandwidth(50, model_bandwidth(work, transistor_bandwidth[50], vdd, 50), transistor_bandwidth[50])
    if arguments.part == "main":
        print_distortion({freq: model_distortion(work, gain50, freq, vdd) for freq in DISTORTION_HZ},
                         transistor_distortion(work))
    if arguments.part == "checks":
        compile_model(work, "theda_char_tb_fine.vvp", BANDWIDTH10_STEP_NS)
        print_bandwidth(10, model_bandwidth(work, transistor_bandwidth[10], vdd, 10), transistor_bandwidth[10])
        psrr = model_rejection(work, REJECTION_HZ[1], vdd)
        print(f"psrr10k_model_db = {fit.worst({rail: psrr[rail] for rail in ('vdd', 'vss')})[1]:.4g}")
        print(f"psrr10k_transistor_db = {fit.worst(transistor_psrr)[1]:.4g}")
        rejection = model_rejection(work, CHECK_HZ, vdd, CHECK_SETTLE_CYCLES, CHECK_UPDATE_NS)
        transistor_check = transistor_rejection(work)
        for rail in ("vdd", "vss", "cm"):
            print(f"{rail}1k_model_db = {rejection[rail]:.5g}")
            print(f"{rail}1k_transistor_db = {transistor_check[rail]:.5g}")
        gaps = {rail: abs(rejection[rail] - transistor_check[rail]) for rail in ("vdd", "vss")}
        print(f"psrr1k_gap_db = {fit.worst(gaps, lowest=False)[1]:.4g}")
        print(f"cmrr1k_gap_db = {abs(rejection['cm'] - transistor_check['cm']):.4g}")
        noise = model_noise(work, parameters, work / "theda_curves.txt", corner, gain50, vdd)
        transistor_vn = transistor_noise(work)
        print(f"noise_uvrms = {noise * 1e6:.4g}")
        print(f"noise_transistor_uvrms = {transistor_vn * 1e6:.4g}")
        print(f"noise_gap_db = {abs(20.0 * math.log10(noise / transistor_vn)):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
