import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402


def write_sample(spec, name, text):
    run = spec / "spread" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_mean_and_sample_sigma():
    mean, sigma = datasheet_plots.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)


def test_sigma_needs_two_samples():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.mean_sigma([10.0])


def test_mismatch_table_keeps_the_offset_sign(tmp_path):
    for sample, (gain, offset) in enumerate([(9.99, -120.0), (10.01, -80.0)], 1):
        write_sample(tmp_path, f"tt_cm_1.2_sample_{sample}", f"g10 = {gain}\nvos_uv = {offset}\n")
    groups = datasheet_plots.read_spread(tmp_path)
    assert groups[("tt", 1.2)]["vos_uv"] == [-120.0, -80.0]
    text = datasheet_plots.mismatch_table(groups, "a test run")
    # gain sigma 0.01414 of 10, offset mean -100 and sigma 28.28
    assert "     - 0.141\n" in text
    assert "     - -100\n" in text
    assert "     - 28.28\n" in text


def test_sample_without_offset_fails(tmp_path):
    write_sample(tmp_path, "tt_cm_1.2_sample_1", "g10 = 10.0\n")
    with pytest.raises(datasheet_plots.PlotError, match="does not print both"):
        datasheet_plots.read_spread(tmp_path)


def test_garbled_sample_value_fails(tmp_path):
    write_sample(tmp_path, "tt_cm_1.2_sample_1", "g10 = ten\nvos_uv = 3\n")
    with pytest.raises(datasheet_plots.PlotError, match="not a number"):
        datasheet_plots.read_spread(tmp_path)


def test_curve_table_is_read_by_column_name(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("frequency loop_db\n10 33.0\n100 32.5\n")
    table = datasheet_plots.read_columns(path, ["loop_db", "frequency"])
    assert table["frequency"] == [10.0, 100.0]
    assert table["loop_db"] == [33.0, 32.5]


def test_curve_table_with_a_missing_column_or_a_garbled_line_fails(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("frequency loop_db\n10 33.0\n100 32.5\n")
    with pytest.raises(datasheet_plots.PlotError, match="no column"):
        datasheet_plots.read_columns(path, ["phase"])
    path.write_text("frequency loop_db\n10 33.0\n100 nan?\n")
    with pytest.raises(datasheet_plots.PlotError, match="line 3"):
        datasheet_plots.read_columns(path, ["frequency"])


def test_gain_curve_needs_its_line_form(tmp_path):
    path = tmp_path / "gain_curve.txt"
    path.write_text("gain_cm 0.8 10.001 50.01\ngain_cm 1.6 10.002 50.02\n")
    levels, gain10, gain50 = datasheet_plots.read_gain_curve(path)
    assert levels == [0.8, 1.6] and gain10 == [10.001, 10.002] and gain50 == [50.01, 50.02]
    path.write_text("gain_cm 0.8 10.001\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_gain_curve(path)


def test_curve_table_of_one_row_fails(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("frequency loop_db\n10 33.0\n")
    with pytest.raises(datasheet_plots.PlotError, match="too few"):
        datasheet_plots.read_columns(path, ["frequency"])
