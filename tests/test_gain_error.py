import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "gain_error.py"

# Head of a table that ngspice 45 wrote after set wr_singlescale and set wr_vecnames
NGSPICE_TABLE = """\
 time            vin             vout           
 0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-05  6.28318489e-07  3.14159245e-07 
 2.00000000e-05  1.25663673e-06  6.28318365e-07 
"""


def write_table(folder, time, columns, name="tran.txt"):
    names = ["time", *columns]
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(time, *columns.values()):
        lines.append("".join(f"{value: .8e} " for value in row))
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, *arguments, env=None):
    command = [sys.executable, str(SCRIPT), *(["--dir", str(folder)] if folder else []), *arguments]
    return subprocess.run(command, capture_output=True, text=True, env=env)


def figures(done):
    assert done.returncode == 0, done.stderr
    values = [line.split(" = ") for line in done.stdout.splitlines()]
    assert [name for name, _ in values] == ["gain", "err_pct"] * (len(values) // 2)
    return [(float(values[i][1]), float(values[i + 1][1])) for i in range(0, len(values), 2)]


def ecg_like(time):
    return 1e-3 * (np.sin(2 * np.pi * 1.25 * time) + 0.4 * np.sin(2 * np.pi * 7 * time) + 0.2 * np.sin(2 * np.pi * 23 * time))


def amplifier(folder, gain, time=None):
    time = np.linspace(0, 2, 4001) if time is None else time
    vin = ecg_like(time)
    vout = gain * vin + 3e-3 + 20e-6 * np.sin(2 * np.pi * 50 * time)
    return write_table(folder, time, {"vin": vin, "vout": vout})


def sine(folder, gain, lag_degrees=0.0):
    time = np.linspace(0, 1, 5001)
    vin = 1e-3 * np.sin(2 * np.pi * 10 * time)
    vout = gain * 1e-3 * np.sin(2 * np.pi * 10 * time - np.radians(lag_degrees)) + 3e-3
    return write_table(folder, time, {"vin": vin, "vout": vout})


# Known answers

def test_fit_known_answer(tmp_path):
    amplifier(tmp_path, 10.05)
    [(gain, error)] = figures(run(tmp_path, "--window", "0.4:2:10"))
    assert gain == pytest.approx(10.05, rel=1e-4)
    assert error == pytest.approx(0.5, abs=0.01)


def test_reads_ngspice_table(tmp_path):
    rows = "".join(f" {time:.8e}  {2 * time:.8e}  {time:.8e} \n" for time in np.linspace(3e-5, 2e-4, 20))
    (tmp_path / "tran.txt").write_text(NGSPICE_TABLE + rows)
    [(gain, _)] = figures(run(tmp_path, "--window", "0:2e-4:0.5"))
    assert gain == pytest.approx(0.5, rel=1e-6)


def test_half_gain_is_fifty_percent(tmp_path):
    amplifier(tmp_path, 5)
    [(gain, error)] = figures(run(tmp_path, "--window", "0:2:10"))
    assert gain == pytest.approx(5, rel=1e-4)
    assert error == pytest.approx(50, abs=0.01)


@pytest.mark.parametrize("method", [[], ["--freq", "10"]])
def test_inverted_output_is_two_hundred_percent(tmp_path, method):
    sine(tmp_path, -10)
    [(gain, error)] = figures(run(tmp_path, "--window", "0:1:10", *method))
    assert gain == pytest.approx(-10, rel=1e-4)
    assert error == pytest.approx(200, abs=0.01)


def test_windows_keep_order_and_value(tmp_path):
    time = np.linspace(0, 2, 8001)
    vin = ecg_like(time)
    vout = np.where(time < 1, 10.1, 49.9) * vin
    write_table(tmp_path, time, {"vin": vin, "vout": vout})

    forward = figures(run(tmp_path, "--window", "0.1:0.9:10", "--window", "1.1:1.9:50"))
    backward = figures(run(tmp_path, "--window", "1.1:1.9:50", "--window", "0.1:0.9:10"))
    assert [error for _, error in forward] == pytest.approx([1.0, 0.2], abs=1e-3)
    assert backward == forward[::-1]


def test_uneven_steps_match_even_ones(tmp_path):
    even, uneven = tmp_path / "even", tmp_path / "uneven"
    even.mkdir()
    uneven.mkdir()
    amplifier(even, 10.05)
    steps = np.where(np.arange(6000) % 3 == 0, 1e-4, 4.5e-4)
    amplifier(uneven, 10.05, time=np.concatenate([[0], np.cumsum(steps)]))

    for method in [[], ["--freq", "1.25"]]:
        [(gain_even, _)] = figures(run(even, "--window", "0.4:2:10", *method))
        [(gain_uneven, _)] = figures(run(uneven, "--window", "0.4:2:10", *method))
        assert gain_uneven == pytest.approx(gain_even, rel=1e-6)


def test_freq_gain_and_sign(tmp_path):
    sine(tmp_path, 50.2, lag_degrees=20)
    [(gain, error)] = figures(run(tmp_path, "--window", "0.2:0.9:50", "--freq", "10"))
    assert gain == pytest.approx(50.2, rel=1e-4)
    assert error == pytest.approx(0.4, abs=0.01)

    sine(tmp_path, 50.2, lag_degrees=120)
    [(gain, _)] = figures(run(tmp_path, "--window", "0.2:0.9:50", "--freq", "10"))
    assert gain == pytest.approx(-50.2, rel=1e-4)


def test_run_folder_from_environment(tmp_path):
    amplifier(tmp_path, 10.05)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    assert figures(run(None, "--window", "0.4:2:10", env=env))[0][0] == pytest.approx(10.05, rel=1e-4)

    # --dir wins over the environment
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    amplifier(elsewhere, 5)
    assert figures(run(elsewhere, "--window", "0.4:2:10", env=env))[0][0] == pytest.approx(5, rel=1e-4)


# Errors

def garble(folder):
    path = amplifier(folder, 10)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("arguments, prepare", [
    (["--window", "0:1:10", "--file", "none.txt"], None),
    (["--window", "0:1:10", "--out", "v(out)"], None),
    (["--window", "0:1:10"], garble),
    (["--window", "0.5:0.5:10"], None),
    (["--window", "0.6:0.5:10"], None),
    (["--window", "0.5:0.5015:10"], None),
    (["--window", "1:2.5:10"], None),
    (["--window=-0.1:1:10"], None),
    (["--window", "0:1:0"], None),
    (["--window", "0:1"], None),
    (["--window", "0:1:10:2"], None),
    (["--window", "start:1:10"], None),
    (["--window", "0:1:ten"], None),
    (["--window", "0:1:10", "--freq", "1.3"], None),
    (["--window", "0:1:10", "--freq", "0"], None),
    ([], None),
])
def test_errors(tmp_path, arguments, prepare):
    (prepare or (lambda folder: amplifier(folder, 10)))(tmp_path)
    done = run(tmp_path, *arguments)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_missing_folder(tmp_path):
    done = run(tmp_path / "nothing", "--window", "0:1:10")
    assert done.returncode != 0 and "no run folder" in done.stderr


@pytest.mark.parametrize("method", [[], ["--freq", "10"]])
def test_zero_input(tmp_path, method):
    time = np.linspace(0, 1, 1001)
    write_table(tmp_path, time, {"vin": np.zeros_like(time), "vout": np.full_like(time, 1e-3)})
    done = run(tmp_path, "--window", "0:1:10", *method)
    assert done.returncode != 0 and "input" in done.stderr
