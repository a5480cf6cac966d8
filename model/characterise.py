#!/usr/bin/env python3
"""Model bench: characterise THEDA's blocks at the corner, fit the model, and run it in Icarus."""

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
REJECTION_HZ = (50.0, 10000.0)
REJECTION_INPUT = 1.0e-3
REJECTION_RIPPLE = 10.0e-3
NOISE_TOP_HZ = 1000.0
DISTORTION_HZ = 50.0
DISTORTION_CYCLES = 10
DISTORTION_PER_CYCLE = 400
DISTORTION_SETTLE_S = 0.1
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
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    (work / f"{name}.sp").write_text(text)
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

def fit_blocks(work, vdd):
    deck = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT}
    simulate(work, "closed", ["op.txt", "closed_ac.txt", "divider.txt", "rejection.txt", "swing.txt"], deck)
    op = read_op(work / "op.txt")
    simulate(work, "ports", ["port1.txt", "port2.txt"], dict(deck, GP=op["v(xdut.gp)"], GN=op["v(xdut.gn)"]))
    simulate(work, "open", ["open_ac.txt"], deck)
    simulate(work, "noise", ["noise.txt"], deck)

    parameters = {}

    # The port currents leave the Gm stage at GP and GN, and their sum is the signal current.
    # Port 1 pulls the sum down as its input rises and port 2 pushes it up.
    port1 = fit.read_table(work / "port1.txt", ["v-sweep", "igp", "ign"])
    amp1, scale1, offset1, base1 = fit.fit_tanh(port1["v-sweep"], -(port1["igp"] + port1["ign"]))
    port2 = fit.read_table(work / "port2.txt", ["v-sweep", "igp", "ign"])
    amp2, scale2, _, _ = fit.fit_tanh(port2["v-sweep"], port2["igp"] + port2["ign"])
    # port 1 is swept with port 2 at zero, so its zero crossing holds the whole stage's offset
    if abs(base1) >= amp1:
        raise fit.FitError("port 1's middle current lies outside its swing")
    parameters.update(PORT1_AMP=amp1, PORT1_SCALE=scale1,
                      PORT1_OFFSET=offset1 - scale1 * math.atanh(base1 / amp1),
                      PORT2_AMP=amp2, PORT2_SCALE=scale2, PORT2_OFFSET=0.0)

    # summing node and output stage
    open_loop = fit.read_table(work / "open_ac.txt", ["gain_re", "gain_im"])
    a0, pole1, pole2 = fit.fit_two_poles(open_loop["frequency"], open_loop["gain_re"] + 1j * open_loop["gain_im"],
                                         at_gain=10.0)
    slope1 = amp1 / scale1 * (1.0 - math.tanh(-parameters["PORT1_OFFSET"] / scale1) ** 2)
    parameters.update(TRANSRES=a0 / slope1, POLE1_HZ=pole1, POLE2_HZ=pole2)

    # divider in the loop
    divider = fit.read_records(work / "divider.txt", "divider", 1)
    for setting in (0.0, 1.0):
        if setting not in divider:
            raise fit.FitError(f"divider.txt has no setting {setting:.0f}")
    parameters.update(RATIO10=divider[0.0][0], RATIO50=divider[1.0][0])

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
    return parameters, transistor_bandwidth, transistor_psrr


def write_parameters(path, parameters, corner):
    # The tones and the distortion record measure the noise-free response, so the noise is left out.
    quiet = dict(parameters, NOISE_WHITE=0.0, NOISE_FLICKER=0.0)
    overrides = ", ".join(f".{name}({value:.9g})" for name, value in quiet.items())
    path.write_text(f"// generated by model/characterise.py at corner {corner}\n"
                    f"`define THEDA_FIT {overrides}\n")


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


def model_distortion(work, parameters, vdd):
    gain = parameters["RATIO50"] * (parameters["PORT1_AMP"] / parameters["PORT1_SCALE"]) \
        / (parameters["PORT2_AMP"] / parameters["PORT2_SCALE"])
    table = run_model(work, "distortion", "distortion.txt",
                      {"freq": DISTORTION_HZ, "amplitude": 0.5 / gain, "settle_s": DISTORTION_SETTLE_S,
                       "cycles": DISTORTION_CYCLES, "per_cycle": DISTORTION_PER_CYCLE, "vdd": vdd})
    if table["out"].size != DISTORTION_CYCLES * DISTORTION_PER_CYCLE:
        raise fit.FitError(f"the distortion record holds {table['out'].size} samples, "
                           f"not {DISTORTION_CYCLES * DISTORTION_PER_CYCLE}")
    swing = np.max(table["out"]) - np.min(table["out"])
    if abs(swing - 1.0) > 0.05:
        raise fit.FitError(f"the distortion record swings {swing:.3f} Vpp, not 1 Vpp")
    return fit.thd(table["out"], DISTORTION_CYCLES)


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
    parameters, transistor_bandwidth, transistor_psrr = fit_blocks(work, vdd)
    write_parameters(work / "theda_fit.svh", parameters, corner)
    compile_model(work)

    bandwidth = model_bandwidth(work, parameters, transistor_bandwidth, vdd)
    psrr = model_psrr(work, vdd)
    distortion = model_distortion(work, parameters, vdd)

    with open(work / "parameters.txt", "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")

    print(f"bw_err_pct = {100.0 * abs(bandwidth - transistor_bandwidth) / transistor_bandwidth:.4g}")
    print(f"bw_khz = {bandwidth / 1e3:.5g}")
    print(f"bw_transistor_khz = {transistor_bandwidth / 1e3:.5g}")
    print(f"thd_db = {distortion:.4g}")
    print(f"psrr10k_model_db = {fit.worst(psrr)[1]:.4g}")
    print(f"psrr10k_transistor_db = {fit.worst(transistor_psrr)[1]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
