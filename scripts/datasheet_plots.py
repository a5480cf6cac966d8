#!/usr/bin/env python3
"""Draw the datasheet's curves (doc/datasheet_*.png, generated files) from one signoff run.

Usage: /usr/bin/python3 scripts/datasheet_plots.py --spec build/signoff/theda/spec [--output doc]
                                                    [--run-name "NAME OF THE RUN"]

It reads the curve tables that the benches write beside their logs in each corner's folder:
loop/*/loop_curve.txt, noise/*/noise_curve.txt, cmrr/*/cmrr_curve.txt (every mismatch sample),
psrr/*/psrr_curve.txt, gain/*/gain_curve.txt and scenario/*/tran.txt. From the logs of the
spread bench's mismatch samples (g10 and vos_uv) it writes doc/datasheet_mismatch.rst, the mean
and sigma of the gain and of the input offset at each corner and common mode. A missing or
garbled table stops it with a message; nothing is written from a partial set. Needs matplotlib
(Debian's python3-matplotlib).
"""

import argparse
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SAMPLE = re.compile(r"_sample_\d+$")
SPREAD_RUN = re.compile(r"(?P<corner>.+)_cm_(?P<cm>[0-9.]+)_sample_(?P<sample>\d+)$")
ECHO = re.compile(r"^(g10|vos_uv) = (\S+)$")
NOMINAL_GAINS = (10.0, 50.0)
SCENARIO_FROM_S = 5e-3


class PlotError(Exception):
    pass


def read_columns(path, names):
    """A wrdata table whose header holds the given names; returns a dict of float lists."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if not lines:
        raise PlotError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)} (it has {', '.join(header)})")
    table = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header) or not all(NUMBER.fullmatch(field) for field in fields):
            raise PlotError(f"{path} line {number} is not {len(header)} numbers")
        for name in names:
            table[name].append(float(fields[header.index(name)]))
    if len(table[names[0]]) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    return table


def read_gain_curve(path):
    """Lines 'gain_cm LEVEL G10 G50' from the gain bench; returns levels, gains at 10 and at 50."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    levels, gain10, gain50 = [], [], []
    for number, fields in enumerate(lines, 1):
        if len(fields) != 4 or fields[0] != "gain_cm" or not all(NUMBER.fullmatch(f) for f in fields[1:]):
            raise PlotError(f"{path} line {number} is not 'gain_cm LEVEL G10 G50'")
        levels.append(float(fields[1]))
        gain10.append(float(fields[2]))
        gain50.append(float(fields[3]))
    if len(levels) < 2:
        raise PlotError(f"{path} holds fewer than two levels")
    return levels, gain10, gain50


def corner_tables(spec, bench, name, samples=False):
    """(corner folder name, path) for each run of a bench that wrote the table, sorted by name."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise PlotError(f"no folder {folder}: is --spec the spec folder of a signoff run?")
    found = []
    for run in sorted(folder.iterdir()):
        if not run.is_dir() or bool(SAMPLE.search(run.name)) != samples:
            continue
        path = run / name
        if not path.is_file():
            raise PlotError(f"{run} has no {name}")
        found.append((run.name, path))
    if not found:
        raise PlotError(f"no run of {bench} under {folder}")
    return found


def read_spread(spec):
    """{(corner, cm): {"g10": [...], "vos_uv": [...]}} from the spread bench's sample logs."""
    folder = Path(spec) / "spread"
    if not folder.is_dir():
        raise PlotError(f"no folder {folder}")
    groups = {}
    for run in sorted(folder.iterdir()):
        match = SPREAD_RUN.match(run.name)
        if not run.is_dir() or not match:
            continue
        log = run / "run.log"
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise PlotError(f"cannot read {log}: {error}") from None
        found = {}
        for line in text.splitlines():
            echo = ECHO.match(line.strip())
            if echo:
                if not NUMBER.fullmatch(echo.group(2)):
                    raise PlotError(f"{log}: {echo.group(1)} is {echo.group(2)!r}, not a number")
                found[echo.group(1)] = float(echo.group(2))
        if set(found) != {"g10", "vos_uv"}:
            raise PlotError(f"{log} does not print both g10 and vos_uv")
        group = groups.setdefault((match.group("corner"), float(match.group("cm"))), {"g10": [], "vos_uv": []})
        for name, value in found.items():
            group[name].append(value)
    if not groups:
        raise PlotError(f"no mismatch sample of spread under {folder}")
    return groups


def mean_sigma(values):
    if len(values) < 2:
        raise PlotError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    return mean, (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def mismatch_table(groups, run_name):
    lines = [f".. generated by scripts/datasheet_plots.py from {run_name}; do not edit by hand",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - CM (V)", "     - Samples", "     - Gain 10, mean",
             "     - Gain sigma (%)", "     - Offset mean (uV)", "     - Offset sigma (uV)"]
    for (corner, cm), group in sorted(groups.items()):
        gain_mean, gain_sigma = mean_sigma(group["g10"])
        offset_mean, offset_sigma = mean_sigma(group["vos_uv"])
        lines += [f"   * - {corner}", f"     - {cm:g}", f"     - {len(group['g10'])}", f"     - {gain_mean:.5g}",
                  f"     - {100.0 * gain_sigma / gain_mean:.3g}", f"     - {offset_mean:.4g}",
                  f"     - {offset_sigma:.4g}"]
    return "\n".join(lines) + "\n"


def gain_errors(gains, nominal):
    return [100.0 * (gain / nominal - 1.0) for gain in gains]


def draw(spec, output, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read everything first, so that a bad table leaves no half-made set of figures
    loop = [(c, read_columns(p, ["frequency", "tdb", "tph"])) for c, p in corner_tables(spec, "loop", "loop_curve.txt")]
    noise = [(c, read_columns(p, ["frequency", "inoise_spectrum"]))
             for c, p in corner_tables(spec, "noise", "noise_curve.txt")]
    cmrr = [(c, read_columns(p, ["frequency", "cmrr_curve"]))
            for c, p in corner_tables(spec, "cmrr", "cmrr_curve.txt", samples=True)]
    psrr = [(c, read_columns(p, ["frequency", "psrr_vdd_curve", "psrr_vss_curve"]))
            for c, p in corner_tables(spec, "psrr", "psrr_curve.txt")]
    gain = [(c, read_gain_curve(p)) for c, p in corner_tables(spec, "gain", "gain_curve.txt")]
    scenario = dict((c, p) for c, p in corner_tables(spec, "scenario", "tran.txt"))
    if "tt" not in scenario:
        raise PlotError("no tt run of scenario")
    ecg = read_columns(scenario["tt"], ["time", "vin", "vout"])
    mismatch = mismatch_table(read_spread(spec), run_name)

    output.mkdir(parents=True, exist_ok=True)
    style = {"figsize": (6.4, 3.6), "dpi": 100}
    written = []

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    for corner, table in loop:
        magnitude.semilogx(table["frequency"], table["tdb"], label=corner)
        phase.semilogx(table["frequency"], [180.0 + p for p in table["tph"]], label=corner)
    magnitude.axhline(0.0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase margin (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gain at gain 10 (FB gate injection)")
    magnitude.legend(fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    written.append(save(figure, output / "datasheet_loop.png", plt))

    figure, axis = plt.subplots(**style)
    for corner, table in noise:
        axis.loglog(table["frequency"], [1e9 * v for v in table["inoise_spectrum"]], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.set_title("Input-referred noise density, gain 50")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    written.append(save(figure, output / "datasheet_noise.png", plt))

    figure, axis = plt.subplots(**style)
    for index, (corner, table) in enumerate(cmrr):
        axis.semilogx(table["frequency"], table["cmrr_curve"], color="tab:blue", linewidth=0.5, alpha=0.6,
                      label=f"CMRR, {len(cmrr)} mismatch samples" if index == 0 else None)
    for corner, table in psrr:
        axis.semilogx(table["frequency"], table["psrr_vdd_curve"], linestyle="--", label=f"PSRR VDD, {corner}")
        axis.semilogx(table["frequency"], table["psrr_vss_curve"], linestyle=":", label=f"PSRR VSS, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.set_title("CMRR and PSRR at gain 10, common mode 1.2 V")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    written.append(save(figure, output / "datasheet_rejection.png", plt))

    figure, axis = plt.subplots(**style)
    for corner, (levels, gain10, gain50) in gain:
        axis.plot(levels, gain_errors(gain10, NOMINAL_GAINS[0]), marker="o", markersize=3, label=f"gain 10, {corner}")
        axis.plot(levels, gain_errors(gain50, NOMINAL_GAINS[1]), marker="s", markersize=3, linestyle="--",
                  label=f"gain 50, {corner}")
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("gain error (%)")
    axis.set_title("Gain error against common mode, 50 Hz")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    written.append(save(figure, output / "datasheet_gain_cm.png", plt))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.set_ylabel("INP - INN (mV)")
    top.set_title("ECG scenario at tt: enable at 1 ms, gain 10, gain 50 from 1.1 s")
    # from 5 ms, past the first settling after enable, so that the scale shows the signal
    keep = [k for k, time in enumerate(ecg["time"]) if time >= SCENARIO_FROM_S]
    top.plot([ecg["time"][k] for k in keep], [1e3 * ecg["vin"][k] for k in keep], linewidth=0.6)
    bottom.plot([ecg["time"][k] for k in keep], [1e3 * ecg["vout"][k] for k in keep], linewidth=0.6)
    bottom.set_ylabel("OUT - REF (mV)")
    bottom.set_xlabel("time (s)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    written.append(save(figure, output / "datasheet_scenario.png", plt))

    (output / "datasheet_mismatch.rst").write_text(mismatch)
    written.append(output / "datasheet_mismatch.rst")
    return written


def save(figure, path, plt):
    figure.tight_layout()
    figure.text(0.995, 0.005, "generated by scripts/datasheet_plots.py", fontsize=5, ha="right", va="bottom",
                color="grey")
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--spec", required=True, type=Path, help="the spec folder of a signoff run")
    parser.add_argument("--output", type=Path, default=Path("doc"), help="folder for the PNGs")
    parser.add_argument("--run-name", help="the run, as the generated table names it (default: the --spec path)")
    arguments = parser.parse_args(argv)
    try:
        for path in draw(arguments.spec, arguments.output, arguments.run_name or str(arguments.spec)):
            print(f"wrote {path}")
    except PlotError as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
