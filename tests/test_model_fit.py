import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402


# tables and records

def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency  gain_re  gain_im\n 1e1 5 -1\n 2e1 4 -2\n 3e1 3 -3\n")
    table = fit.read_table(path, ["gain_re", "gain_im"])
    assert list(table["gain_im"]) == [-1, -2, -3]


@pytest.mark.parametrize("text", [
    "",
    " frequency gain_re\n 1 2\n 2 3\n 3 4\n",
    " frequency gain_re gain_im\n 1 2 3\n 2 3\n 3 4 5\n",
    " frequency gain_re gain_im\n 1 2 3\n 2 x 4\n 3 4 5\n",
    " frequency gain_re gain_im\n 1 2 3\n 2 nan 4\n 3 4 5\n",
])
def test_table_refuses_missing_or_garbled(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_table(path, ["gain_re", "gain_im"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "none.txt", ["gain_re"])


def test_records_read_and_refuse(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("divider 0 10.0001\ndivider 1 50.0005\n")
    assert fit.read_records(path, "divider", 1) == {0.0: (10.0001,), 1.0: (50.0005,)}
    path.write_text("divider 0 10.0001\ndivider 1 fifty\n")
    with pytest.raises(fit.FitError):
        fit.read_records(path, "divider", 1)
    path.write_text("swing -0.4 0.05\n")
    with pytest.raises(fit.FitError):
        fit.read_records(path, "divider", 1)


# swept curves

def test_swept_curve_sorts_and_gives_slopes():
    x = np.array([0.2, -0.1, 0.0, 0.1, -0.2])
    x_sorted, y, slope = fit.swept_curve(x, 3.0 * x ** 2 - 2.0 * x, "test")
    assert list(x_sorted) == [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert y[0] == pytest.approx(3.0 * 0.04 + 0.4)
    # central differences are exact for a quadratic inside the curve
    assert slope[1:4] == pytest.approx(6.0 * x_sorted[1:4] - 2.0)


@pytest.mark.parametrize("x, y", [([0.0, 0.1, 0.1, 0.2], [0.0, 1.0, 2.0, 3.0]),
                                  ([0.0, 0.1, 0.2], [0.0, 1.0, 2.0]),
                                  ([0.0, 0.1, 0.2, 0.3], [0.0, 1.0, float("nan"), 3.0])])
def test_swept_curve_refuses_bad_input(x, y):
    with pytest.raises(fit.FitError):
        fit.swept_curve(x, y, "test")


def test_odd_part_keeps_odd_terms_and_the_middle():
    x = np.linspace(-0.3, 0.3, 121)
    y = 1.0e-6 + 2.0e-5 * x + 8.0e-7 * x ** 2 - 3.0e-5 * x ** 3
    x_odd, y_odd = fit.odd_part(x[::-1], y[::-1], "test")
    assert y_odd == pytest.approx(1.0e-6 + 2.0e-5 * x_odd - 3.0e-5 * x_odd ** 3, rel=1e-9, abs=1e-18)


@pytest.mark.parametrize("x", [np.linspace(-0.3, 0.2, 11), np.linspace(-0.3, 0.3, 12), np.linspace(0.0, 0.3, 11)])
def test_odd_part_refuses_a_sweep_not_symmetric_about_zero(x):
    with pytest.raises(fit.FitError):
        fit.odd_part(x, x ** 2, "test")


def test_value_at_inside_and_outside():
    x = np.array([-1.0, 0.0, 1.0, 2.0])
    assert fit.value_at(x, 2.0 * x, 0.5) == pytest.approx(1.0)
    with pytest.raises(fit.FitError):
        fit.value_at(x, 2.0 * x, 2.5)


def test_curves_file_lines(tmp_path):
    path = tmp_path / "curves.txt"
    x = np.array([-1.0, 0.0, 1.0])
    fit.write_curves(path, {"port1": (x, 2 * x, 2 + 0 * x), "output": (x, -x, -1 + 0 * x)}, ["heading"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# heading"
    assert len(lines) == 7
    name, *numbers = lines[4].split()
    assert name == "output" and [float(n) for n in numbers] == [-1.0, 1.0, -1.0]


# output gates

def test_gate_capacitance_known_answer_and_refusals():
    records = {1000.0: (0.70e-12, 3e-10), 10000.0: (0.62e-12, 4e-10)}
    assert fit.gate_capacitance(records, 10000.0) == 0.62e-12
    assert fit.gate_capacitance(records, 1000.0) == 0.70e-12
    with pytest.raises(fit.FitError, match="no gate admittance"):
        fit.gate_capacitance(records, 40000.0)
    with pytest.raises(fit.FitError, match="plausible"):
        fit.gate_capacitance({10000.0: (-0.62e-12, 4e-10)}, 10000.0)


def test_gate_records_garbled_fail(tmp_path):
    path = tmp_path / "gates.txt"
    path.write_text("gates 10000 6.2E-13\n")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_records(path, "gates", 2)


def test_lag_pole_known_answer():
    freq = np.logspace(3, 6, 61)
    response = 24e-6 / (1 + 1j * freq / 2.0e5)
    assert fit.lag_pole(freq, response, 4.4e4) == pytest.approx(2.0e5, rel=1e-3)
    # the sign of the port's gain does not matter
    assert fit.lag_pole(freq, -response, 4.4e4) == pytest.approx(2.0e5, rel=1e-3)


@pytest.mark.parametrize("freq, response, at_hz", [
    (np.logspace(3, 6, 61), 24e-6 * (1 + 1j * np.logspace(3, 6, 61) / 2.0e5), 4.4e4),
    (np.logspace(3, 6, 61), 24e-6 / (1 + 1j * np.logspace(3, 6, 61) / 2.0e5), 2.0e6),
    (np.logspace(3, 6, 3), np.array([1.0, math.nan, 1.0]), 4.4e4),
])
def test_lag_pole_refuses_a_lead_or_bad_input(freq, response, at_hz):
    with pytest.raises(fit.FitError):
        fit.lag_pole(freq, response, at_hz)


# responses

def test_bandwidth_of_one_pole():
    freq = np.logspace(1, 6, 201)
    magnitude = np.abs(50 / (1 + 1j * freq / 8.7e3))
    assert fit.bandwidth(freq, magnitude, 200) == pytest.approx(8.7e3, rel=0.01)


def test_crossing_refuses_no_fall():
    with pytest.raises(fit.FitError):
        fit.crossing([1, 10, 100], [5, 5, 5], 1)


# rejection

@pytest.mark.parametrize("gain, s1, s2", [(-5.3e-8, -2.9e-11, -6.3e-16), (-7.4e-5, 1.4e-7, -1.2e-13),
                                         (7.3e-5, -1.4e-7, 1.2e-13)])
def test_rejection_fit_known_answer_and_sign(gain, s1, s2):
    response = [fit.rejection_response(gain, s1, s2, f) for f in (50.0, 1.0e4)]
    fitted = fit.fit_rejection(50.0, response[0], 1.0e4, response[1])
    assert fitted == pytest.approx((gain, s1, s2), rel=1e-6)
    # and at a frequency that the fit does not use
    assert fit.rejection_response(*fitted, 1.0e3) == pytest.approx(fit.rejection_response(gain, s1, s2, 1.0e3),
                                                                   rel=1e-6)


def test_rejection_fit_swapped_sign_of_the_slope_is_seen():
    response = [fit.rejection_response(1e-5, 2e-8, 0.0, f) for f in (50.0, 1.0e4)]
    assert fit.fit_rejection(50.0, response[0].conjugate(), 1.0e4, response[1].conjugate())[1] == \
        pytest.approx(-2e-8, rel=1e-6)


@pytest.mark.parametrize("arguments", [
    (1.0e4, 1e-6, 50.0, 1e-5),
    (50.0, complex(math.nan, 0), 1.0e4, 1e-5),
    (0.0, 1e-6, 1.0e4, 1e-5),
])
def test_rejection_fit_refuses_bad_input(arguments):
    with pytest.raises(fit.FitError):
        fit.fit_rejection(*arguments)


# noise

def test_noise_fit_known_answer():
    freq = np.logspace(-0.3, 4.3, 47)
    density = np.sqrt((80e-9) ** 2 + (2e-6) ** 2 / freq)
    white, flicker = fit.fit_noise(freq, density, 1000)
    assert white == pytest.approx(80e-9, rel=0.02)
    assert flicker == pytest.approx(2e-6, rel=0.02)


def test_noise_fit_refuses_a_negative_density():
    freq = np.logspace(0, 3, 20)
    density = np.full(20, 1e-7)
    density[3] = -1e-7
    with pytest.raises(fit.FitError):
        fit.fit_noise(freq, density, 1000)


# records of the model

def test_tone_known_answer():
    freq = 50.0
    time = np.arange(6400) / (64 * freq)
    value = 0.3 * np.cos(2 * math.pi * freq * time + 0.5) + 0.1
    amplitude = fit.tone(time, value, freq, 100)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-9)
    assert cmath.phase(amplitude) == pytest.approx(0.5, abs=1e-9)


def test_tone_refuses_a_short_record():
    time = np.arange(64) / (64 * 50.0)
    with pytest.raises(fit.FitError):
        fit.tone(time, np.sin(2 * math.pi * 50 * time), 50.0, 4)


def test_thd_known_answer():
    phase = 2 * math.pi * np.arange(4000) * 10 / 4000
    samples = np.sin(phase) + 1e-3 * np.sin(2 * phase) + 1e-3 * np.sin(3 * phase)
    assert fit.thd(samples, 10) == pytest.approx(20 * math.log10(math.sqrt(2) * 1e-3), abs=0.01)


def test_thd_refuses_no_fundamental():
    with pytest.raises(fit.FitError):
        fit.thd(np.zeros(4000), 10)


def test_band_noise_of_white_noise_and_of_tones():
    rng = np.random.default_rng(3)
    sample_s = 250e-6
    sigma = 1e-3
    white = rng.normal(0.0, sigma, round(16 / sample_s))
    expected = math.sqrt(2 * sigma ** 2 * sample_s * 149.5)
    assert fit.band_noise(white, sample_s, 4.0, 0.5, 150.0) == pytest.approx(expected, rel=0.05)
    # a tone inside the band counts at its rms, one outside it not at all
    time = np.arange(round(16 / sample_s)) * sample_s
    tones = 1e-3 * np.sin(2 * math.pi * 40 * time) + 1e-3 * np.sin(2 * math.pi * 400 * time)
    assert fit.band_noise(tones, sample_s, 4.0, 0.5, 150.0) == pytest.approx(1e-3 / math.sqrt(2), rel=0.01)
    # a slow drift below the band is not counted either
    drift = 1e-3 * time / time[-1] + 1e-3 * np.sin(2 * math.pi * 40 * time)
    assert fit.band_noise(drift, sample_s, 4.0, 0.5, 150.0) == pytest.approx(1e-3 / math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("samples, segment_s, low_hz, high_hz", [
    (np.zeros(1000), 4.0, 0.5, 150.0),
    (np.append(np.zeros(64000), math.nan), 4.0, 0.5, 150.0),
    (np.zeros(64000), 4.0, 0.6, 150.0),
    (np.zeros(64000), 4.0, 0.5, 3000.0),
])
def test_band_noise_refuses_bad_input(samples, segment_s, low_hz, high_hz):
    with pytest.raises(fit.FitError):
        fit.band_noise(samples, 250e-6, segment_s, low_hz, high_hz)


def test_printed_figures_in_order_and_refusals(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: x\npsrr_db = 60.94\nnoise\npsrr_db = 62.57\nother_db = 1\n")
    assert fit.read_printed(path, "psrr_db", 2) == [60.94, 62.57]
    with pytest.raises(fit.FitError, match="1 times, not 2"):
        fit.read_printed(path, "other_db", 2)
    path.write_text("psrr_db = 60.94\npsrr_db = nan\n")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_printed(path, "psrr_db", 2)
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_printed(tmp_path / "none.log", "psrr_db", 2)


@pytest.mark.parametrize("values, lowest, expected", [
    ({"vdd": 40.0, "vss": 45.0}, True, ("vdd", 40.0)),
    ({"vdd": 45.0, "vss": 40.0}, True, ("vss", 40.0)),
    ({"vdd": 40.0, "vss": 45.0}, False, ("vss", 45.0)),
    ({"vdd": 45.0, "vss": 40.0}, False, ("vdd", 45.0)),
])
def test_worst_in_both_orders(values, lowest, expected):
    assert fit.worst(values, lowest) == expected


def test_worst_refuses_nothing():
    with pytest.raises(fit.FitError):
        fit.worst({})


# the bench itself

def test_bench_fails_without_its_corner(tmp_path):
    import os
    import subprocess
    script = Path(__file__).resolve().parent.parent / "model" / "characterise.py"
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    run = subprocess.run([sys.executable, str(script)], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr
    assert " = " not in run.stdout


def test_table_that_is_not_text_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_bytes(b"frequency gain\n\xff\xfe\x00\x81\n")
    with pytest.raises(fit.FitError, match="not text"):
        fit.read_table(path, ["gain"])


def test_miller_capacitors_read_from_theda_out(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import characterise
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt theda_ls VDD A Y\nXC1 Y VDD cap_cmim w=5u l=5u\n.ends\n"
                       ".subckt theda_out VDD VSS GP GN OUT\nXCC1 OUT c1 cap_cmim w=50u\n+ l=40u\n"
                       "XCC2 c2 out cap_cmim w=50u l=40u\nXCX GP VSS cap_cmim w=9u l=9u\n.ends theda_out\n")
    lines = characterise.miller_capacitors(netlist).splitlines()
    assert lines == ["XCC1 miller 0 cap_cmim w=50u l=40u", "XCC2 miller 0 cap_cmim w=50u l=40u"]
    netlist.write_text(".subckt theda_out VDD VSS GP GN OUT\nXCX GP VSS cap_cmim w=9u l=9u\n.ends\n")
    with pytest.raises(characterise.BenchError, match="no cap_cmim on OUT"):
        characterise.miller_capacitors(netlist)
    with pytest.raises(characterise.BenchError, match="cannot read"):
        characterise.miller_capacitors(tmp_path / "missing.spice")


def test_bench_variant_narrows_the_deck_and_refuses_a_changed_one(tmp_path, monkeypatch):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import characterise
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    text = characterise.bench_variant("psrr", "test", [("foreach setting 0 1", "foreach setting 1", 1),
                                                       ("foreach hz 50 10k", "foreach hz 1000", 1)], curves=False)
    lines = text.splitlines()
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert "foreach setting 1" in text and "foreach hz 1000" in text
    assert "wrdata" not in text and lines[-2:] == [".endc", ".end"]
    with pytest.raises(characterise.BenchError, match="not 2"):
        characterise.bench_variant("cmrr", "test", [("ac lin 1 50 50", "ac lin 1 1000 1000", 2),
                                                    ("foreach level 0.8", "foreach level 0.9", 2)])
    with pytest.raises(characterise.BenchError, match="cannot read"):
        characterise.bench_variant("nobench", "test")
