#!/usr/bin/env python3
"""Gain and gain error of a whole-circuit transient, read from the wrdata table of the run."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

MIN_SAMPLES = 10
MIN_POINTS = 2000
POINTS_PER_PERIOD = 20
PERIOD_TOLERANCE = 1e-3
ZERO_VOLTS = 1e-12

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # argparse prints its usage and exits 2. We want a single line on stderr like every other error.
    def error(self, message):
        raise MeasureError(message)


def parse_arguments(argv):
    parser = Parser(prog="gain_error.py", description="Print gain and err_pct for each window of a transient.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--file", default="tran.txt", help="wrdata table in the run folder")
    parser.add_argument("--in", dest="input", default="vin", help="differential input column, in volts")
    parser.add_argument("--out", dest="output", default="vout", help="output column (OUT minus REF), in volts")
    parser.add_argument("--window", action="append", default=[], metavar="START:STOP:NOMINAL",
                        help="seconds, seconds, nominal gain; may be repeated")
    parser.add_argument("--freq", help="measure the DFT bin at this frequency (Hz) instead of a fit")
    return parser.parse_args(argv)


def strict_number(text, what):
    if not re.fullmatch(NUMBER, text.strip()):
        raise MeasureError(f"{what} is not a number: {text!r}")
    return float(text)


def parse_window(text):
    parts = text.split(":")
    if len(parts) != 3:
        raise MeasureError(f"--window {text} is not START:STOP:NOMINAL")
    start, stop, nominal = (strict_number(part, f"--window {text}") for part in parts)
    if start >= stop:
        raise MeasureError(f"--window {text} has START >= STOP")
    if nominal == 0:
        raise MeasureError(f"--window {text} has a nominal gain of zero")
    return start, stop, nominal


def read_table(path):
    if not path.parent.is_dir():
        raise MeasureError(f"no run folder {path.parent}")
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0][1].split()
    if names[0] != "time":
        raise MeasureError(f"{path} starts with {names[0]!r}, not time (write it after set wr_singlescale and set wr_vecnames)")
    row = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER}){{{len(names) - 1}}}\s*")
    values = []
    for number, line in lines[1:]:
        if not row.fullmatch(line):
            raise MeasureError(f"{path} line {number} is not {len(names)} numbers: {line.strip()[:60]!r}")
        values.append(line.split())
    if len(values) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")

    table = np.array(values, dtype=float)
    backwards = np.flatnonzero(np.diff(table[:, 0]) < 0)
    if backwards.size:
        line = lines[backwards[0] + 2][0]
        raise MeasureError(f"{path} line {line} goes back in time (more than one run in the file?)")
    return names, table


def column(names, table, name, path):
    if name not in names:
        raise MeasureError(f"{path} has no column {name!r} (it has {', '.join(names)})")
    if names.count(name) > 1:
        raise MeasureError(f"{path} has the column {name!r} more than once")
    return table[:, names.index(name)]


def check_window(time, window, label):
    start, stop, _ = window
    # wrdata prints 9 significant digits, so the last time can sit just below the tran stop time.
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"--window {label} is outside the data ({time[0]:g} to {time[-1]:g} s)")
    samples = np.count_nonzero((time >= start) & (time <= stop))
    if samples < MIN_SAMPLES:
        raise MeasureError(f"--window {label} holds {samples} samples, fewer than {MIN_SAMPLES}")
    return samples


def fit_gain(time, vin, vout, start, stop, points, label):
    grid = np.linspace(start, stop, points)
    vin_grid = np.interp(grid, time, vin)
    vout_grid = np.interp(grid, time, vout)

    swing = vin_grid - vin_grid.mean()
    if np.sqrt(np.mean(swing**2)) < ZERO_VOLTS:
        raise MeasureError(f"the input has no swing in --window {label}")
    return float(np.dot(swing, vout_grid - vout_grid.mean()) / np.dot(swing, swing))


def dft_gain(time, vin, vout, start, stop, points, freq, label):
    cycles = freq * (stop - start)
    if round(cycles) < 1 or abs(cycles - round(cycles)) > PERIOD_TOLERANCE:
        raise MeasureError(f"--window {label} holds {cycles:.6g} periods of {freq:g} Hz, not a whole number")

    # Leave the stop time out, so the grid spans whole periods without counting one edge twice.
    grid = start + (stop - start) * np.arange(points) / points
    phasor = np.exp(-2j * np.pi * freq * (grid - start))
    vin_bin = np.dot(np.interp(grid, time, vin), phasor)
    vout_bin = np.dot(np.interp(grid, time, vout), phasor)

    if 2 * abs(vin_bin) / points < ZERO_VOLTS:
        raise MeasureError(f"the input has no {freq:g} Hz component in --window {label}")
    ratio = vout_bin / vin_bin
    return float(abs(ratio) if ratio.real >= 0 else -abs(ratio))


def measure(argv):
    arguments = parse_arguments(argv)

    if not arguments.window:
        raise MeasureError("give at least one --window START:STOP:NOMINAL")
    windows = [parse_window(text) for text in arguments.window]
    freq = None
    if arguments.freq is not None:
        freq = strict_number(arguments.freq, "--freq")
        if not freq > 0:
            raise MeasureError(f"--freq must be above zero, not {arguments.freq}")

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    path = Path(folder) / arguments.file
    names, table = read_table(path)
    time = table[:, 0]
    vin = column(names, table, arguments.input, path)
    vout = column(names, table, arguments.output, path)

    results = []
    for text, (start, stop, nominal) in zip(arguments.window, windows):
        samples = check_window(time, (start, stop, nominal), text)
        span = stop - start
        points = max(MIN_POINTS, samples, math.ceil(POINTS_PER_PERIOD * freq * span) if freq else 0)
        if freq:
            gain = dft_gain(time, vin, vout, start, stop, points, freq, text)
        else:
            gain = fit_gain(time, vin, vout, start, stop, points, text)
        results.append((gain, 100 * abs(gain / nominal - 1)))
    return results


def main(argv=None):
    try:
        results = measure(sys.argv[1:] if argv is None else argv)
    except MeasureError as error:
        print(f"gain_error.py: {error}", file=sys.stderr)
        return 1

    for gain, error_pct in results:
        print(f"gain = {gain:.7g}")
        print(f"err_pct = {error_pct:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
