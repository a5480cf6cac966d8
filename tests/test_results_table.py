import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

CONFIG = """\
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["blk"]
layout = ""
schematic = "cells/{cell}.spice"

[[bench]]
name = "b"
command = "true"

[[spec]]
name = "window"
figure = "b.x"
min = 9.9
max = 10.1
unit = "V/V"

[[spec]]
name = "floor"
figure = "b.y"
min = 70
unit = "dB"
about = "Floor at 50 Hz"

[[spec]]
name = "ceiling"
figure = "b.z"
max = 10
unit = "uV"

[[spec]]
name = "missing"
figure = "b.w"
max = 0
unit = "count"
"""


SIGNOFF_TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| window | at least 9.9, at most 10.1 | 10.08 | V/V | ff_hot | 9.95 | 10.08 | met |
| Floor at 50 Hz | at least 70 | 126.8 | dB | ss_cold sample 3 | 126.8 | 132.2 | met |
| ceiling | at most 10 | 5.4 | uV | ss_cold | 4.95 | 5.4 | met |
| missing | at most 0 |  | count |  |  |  | not measured |
"""

HEADER = "row,where,value,unit,netlist\n"


def run(tmp_path, csv_text, *options, signoff_table=SIGNOFF_TABLE):
    config = tmp_path / "c.toml"
    config.write_text(CONFIG)
    values = tmp_path / "values.csv"
    values.write_text(csv_text)
    if signoff_table is not None:
        (tmp_path / "table.md").write_text(signoff_table)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"), str(values), *options,
                           "--config", str(config)], capture_output=True, text=True, cwd=tmp_path)


def rows_of(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("| ")][1:]
    return {cells[0]: cells for cells in ([cell.strip() for cell in line.strip("|").split("|")] for line in lines)}


VALUES = HEADER + "window,tt,9.95,V/V,schematic\nwindow,ff_hot,10.08,V/V,schematic\n" \
    "floor,tt,132.2,dB,schematic\nfloor,ss_cold sample 3,126.8,dB,schematic\n"


def test_signoff_columns_are_copied(tmp_path):
    result = run(tmp_path, VALUES, "--every")
    assert result.returncode == 0, result.stderr
    window = rows_of(result.stdout)["window"]
    assert window[1:5] == ["at least 9.9, at most 10.1", "10.08", "ff_hot", "9.95"]
    assert window[6:10] == ["10.08", "V/V", "2", "met"]


def test_row_with_about_is_found_by_its_text(tmp_path):
    result = run(tmp_path, VALUES, "--every")
    assert result.returncode == 0, result.stderr
    floor = rows_of(result.stdout)["floor"]
    assert floor[2:4] == ["126.8", "ss_cold sample 3"]


@pytest.mark.parametrize("order", [("4.95", "5.40"), ("5.40", "4.95")])
def test_typical_range_in_both_orders(tmp_path, order):
    text = HEADER + "".join(f"ceiling,tt cm={cm},{value},uV,schematic\n" for cm, value in zip(("0.8", "1.6"), order))
    result = run(tmp_path, text, "--every")
    assert result.returncode == 0, result.stderr
    assert rows_of(result.stdout)["ceiling"][5] == "4.95 to 5.4"


def test_row_without_value_is_listed(tmp_path):
    result = run(tmp_path, VALUES, "--every")
    assert result.returncode == 0, result.stderr
    missing = rows_of(result.stdout)["missing"]
    assert missing[2] == "no value" and missing[9] == "not measured"


def test_every_row_of_the_configuration_is_printed(tmp_path):
    result = run(tmp_path, VALUES, "--every", "--rst")
    assert result.returncode == 0, result.stderr
    for name in ("window", "floor", "ceiling", "missing"):
        assert f"* - {name}" in result.stdout


def test_missing_signoff_table_fails(tmp_path):
    result = run(tmp_path, VALUES, "--every", signoff_table=None)
    assert result.returncode != 0
    assert "table.md" in result.stderr


def test_row_absent_from_signoff_table_fails(tmp_path):
    shortened = "\n".join(line for line in SIGNOFF_TABLE.splitlines() if not line.startswith("| ceiling")) + "\n"
    result = run(tmp_path, VALUES, "--every", signoff_table=shortened)
    assert result.returncode != 0
    assert "row ceiling is not in the sign-off's table" in result.stderr


@pytest.mark.parametrize("broken", [
    SIGNOFF_TABLE.replace("| Status |", "| State |", 1),
    SIGNOFF_TABLE.replace("| 5.4 | met |", "| 5.4 |"),
])
def test_garbled_signoff_table_fails(tmp_path, broken):
    result = run(tmp_path, VALUES, "--every", signoff_table=broken)
    assert result.returncode != 0
    assert "not a sign-off table" in result.stderr or "garbled row" in result.stderr


def test_not_a_values_file_fails(tmp_path):
    result = run(tmp_path, "this,is,not\n1,2,3\n", "--every")
    assert result.returncode != 0
    assert "not a signoff values.csv" in result.stderr


def test_garbled_value_fails(tmp_path):
    result = run(tmp_path, HEADER + "window,tt,ten,V/V,schematic\n", "--every")
    assert result.returncode != 0
    assert "is not a number" in result.stderr


def test_help_prints_the_usage():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"), "--help"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.startswith("Usage:")


def test_unknown_option_fails(tmp_path):
    result = run(tmp_path, VALUES, "--evry")
    assert result.returncode != 0
    assert "unknown option --evry" in result.stderr


def test_missing_values_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"),
                             str(tmp_path / "absent.csv"), "--every", "--config", str(tmp_path / "c.toml")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "Traceback" not in result.stderr
