#!/usr/bin/env python3
"""Model bench: characterise THEDA's blocks at the corner, fit the model, and run it in Icarus."""

import argparse
import glob
import math
import os
import re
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
REJECTION_HZ = (50.0, 10000.0)
REJECTION_INPUT = 1.0e-3
REJECTION_RIPPLE = 10.0e-3
NOISE_TOP_HZ = 1000.0
# the specification's load, as in the bench fixture
LOAD_CAP = 10.0e-12
DISTORTION_HZ = (50.0, 10.0)
DISTORTION_CYCLES = 5
DISTORTION_PER_CYCLE = 400
DISTORTION_SETTLE_S = 0.1
# a slow sine needs no finer drive than the model's own step
DISTORTION_UPDATE_NS = 500.0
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
    for name in ("v(xdut.gp)", "v(xdut.gn)"):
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
    simulate(work, "closed", ["op.txt", "output.txt", "closed_ac.txt", "divider.txt", "rejection.txt",
                              "swing.txt"], deck)
    op = read_op(work / "op.txt")
    simulate(work, "ports", ["port1.txt", "port2.txt"], dict(deck, GP=op["v(xdut.gp)"], GN=op["v(xdut.gn)"]))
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

    # gates' conductance from the open-loop gain, their capacitance from its crossover at gain 10
    miller = fit.read_records(work / "miller.txt", "miller", 0)
    miller_cap = next(iter(miller))
    open_loop = fit.read_table(work / "open_ac.txt", ["gain_re", "gain_im"])
    magnitude = np.hypot(open_loop["gain_re"], open_loop["gain_im"])
    a0 = magnitude[0]
    gate_conductance = gm1 * -output_gm * load_res / a0
    crossover = fit.crossing(open_loop["frequency"], magnitude, 10.0)
    gate_cap = fit.gate_capacitance(crossover, 10.0, gm1, gate_conductance, miller_cap, output_gm, load_res,
                                    LOAD_CAP)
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
        gain, zero = fit.fit_zero(REJECTION_HZ[0], referred[source][REJECTION_HZ[0]],
                                  REJECTION_HZ[1], referred[source][REJECTION_HZ[1]])
        name = source.upper()
        parameters[f"{name}_GAIN"] = gain
        parameters[f"{name}_ZERO_HZ"] = zero if math.isfinite(zero) else 1.0e12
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

    closed = fit.read_table(work / "closed_ac.txt", ["gain_re", "gain_im"])
    transistor_bandwidth = fit.bandwidth(closed["frequency"], np.hypot(closed["gain_re"], closed["gain_im"]),
                                         REFERENCE_HZ)
    transistor_psrr = {source: -20.0 * math.log10(abs(referred[source][REJECTION_HZ[1]]))
                       for source in ("vdd", "vss")}
    gain50 = parameters["RATIO50"] * gm1 / gm2
    return parameters, curves, gain50, transistor_bandwidth, transistor_psrr


def write_parameters(path, parameters, curves, corner):
    # The tones and the distortion record measure the noise-free response, so the noise is left out.
    quiet = dict(parameters, NOISE_WHITE=0.0, NOISE_FLICKER=0.0)
    overrides = ", ".join([f".{name}({value:.9g})" for name, value in quiet.items()] + [f'.CURVES("{curves}")'])
    path.write_text(f"// generated by model/characterise.py at corner {corner}\n"
                    f"`define THEDA_FIT {overrides}\n")


def write_model_curves(path, curves, corner, vdd):
    fit.write_curves(path, curves, [f"THEDA model curves, generated by model/characterise.py at corner {corner}, "
                                    f"{vdd:g} V",
                                    "port1, port2: current into the output gates (A) against the port's input (V)",
                                    "output: output current under the load (A) against the gates' mean voltage (V)",
                                    "columns: curve x y dy/dx"])


# the model in Icarus

def compile_model(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    run = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(work), "-s", "theda_char_tb",
                          "-o", str(work / "theda_char_tb.vvp"), str(MODEL / "theda.sv"),
                          str(MODEL / "theda_char_tb.sv")], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{run.stdout}{run.stderr}")


def run_model(work, mode, record, arguments):
    plusargs = [f"+mode={mode}", f"+out={record}"] + [f"+{key}={value}" for key, value in arguments.items()]
    try:
        run = subprocess.run(["vvp", "-n", "theda_char_tb.vvp"] + plusargs, cwd=work, capture_output=True,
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


def model_bandwidth(work, parameters, estimate_hz, vdd):
    table = run_model(work, "bandwidth", "bandwidth.txt",
                      {"reference_hz": REFERENCE_HZ, "low_hz": estimate_hz / 4.0, "high_hz": estimate_hz * 4.0,
                       "tones": BANDWIDTH_TONES, "amplitude": BANDWIDTH_INPUT, "vdd": vdd})
    _, reference = segment_gain(table, 0)
    freq, gain = zip(*(segment_gain(table, segment) for segment in range(1, BANDWIDTH_TONES + 1)))
    magnitude = np.abs(np.array(gain))
    if magnitude[0] < abs(reference) / math.sqrt(2):
        raise fit.FitError("the model's response is already 3 dB down at the sweep's first tone")
    return fit.crossing(np.array(freq), magnitude, abs(reference) / math.sqrt(2))


def model_psrr(work, vdd):
    table = run_model(work, "rejection", "rejection_model.txt",
                      {"freq": REJECTION_HZ[1], "amplitude": REJECTION_INPUT, "ripple": REJECTION_RIPPLE, "vdd": vdd})
    _, signal = segment_gain(table, 0)
    return {source: 20.0 * math.log10(abs(signal) / abs(segment_gain(table, segment)[1]))
            for segment, source in ((1, "vdd"), (2, "vss"))}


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


def transistor_distortion(work):
    """THD of the transistors at each distortion frequency, from the thd bench's own deck."""
    lines = (ROOT / "benches" / "thd.sp").read_text().splitlines()
    (work / "thd.sp").write_text("\n".join(["THEDA model bench: the thd deck on the corner's netlist",
                                            f".include {os.environ['SIGNOFF_HEADER']}",
                                            f".include {os.environ['SIGNOFF_NETLIST']}"] + lines[1:]) + "\n")
    run_deck(work, "thd", [])
    figures = {}
    for line in (work / "thd.log").read_text(errors="replace").splitlines():
        match = re.fullmatch(rf"\s*(thd_db|thd10_db)\s*=\s*({fit.NUMBER})\s*", line)
        if match:
            if match.group(1) in figures:
                raise fit.FitError(f"the thd deck printed {match.group(1)} twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in ("thd_db", "thd10_db") if name not in figures]
    if missing:
        raise fit.FitError(f"the thd deck printed no {' or '.join(missing)}, see {work / 'thd.log'}")
    return {50.0: figures["thd_db"], 10.0: figures["thd10_db"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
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

    bandwidth = model_bandwidth(work, parameters, transistor_bandwidth, vdd)
    psrr = model_psrr(work, vdd)
    distortion = {freq: model_distortion(work, gain50, freq, vdd) for freq in DISTORTION_HZ}
    transistor = transistor_distortion(work)

    with open(work / "parameters.txt", "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")

    print(f"bw_err_pct = {100.0 * abs(bandwidth - transistor_bandwidth) / transistor_bandwidth:.4g}")
    print(f"bw_khz = {bandwidth / 1e3:.5g}")
    print(f"bw_transistor_khz = {transistor_bandwidth / 1e3:.5g}")
    print(f"thd_db = {distortion[50.0]:.4g}")
    print(f"thd_transistor_db = {transistor[50.0]:.4g}")
    print(f"thd_gap_db = {abs(distortion[50.0] - transistor[50.0]):.4g}")
    print(f"thd10_db = {distortion[10.0]:.4g}")
    print(f"thd10_transistor_db = {transistor[10.0]:.4g}")
    print(f"thd10_gap_db = {abs(distortion[10.0] - transistor[10.0]):.4g}")
    print(f"gate_cap_pf = {parameters['GATE_CAP'] * 1e12:.4g}")
    print(f"psrr10k_model_db = {fit.worst(psrr)[1]:.4g}")
    print(f"psrr10k_transistor_db = {fit.worst(transistor_psrr)[1]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
