import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "own_rules.py"

spec = importlib.util.spec_from_file_location("own_rules", SCRIPT)
own_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(own_rules)

# The layers are written out here again, from the kit's layer table, and not taken from the
# script, so that a wrong layer number in the script draws these cases where it does not look.
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# a lone substrate tie, so that metal-only layouts have Activ and no N+
FAR_TIE = [(ACTIV, (-100, -100, -99, -99)), (PSD, (-100, -100, -99, -99))]

# wide line below, above, left of and right of the other line
ORDERS = pytest.mark.parametrize(
    "wide_first, vertical", [(True, False), (False, False), (True, True), (False, True)],
    ids=["below", "above", "left", "right"])


def write_gds(path, boxes, cells=("TOP",), dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    for name in cells:
        cell = layout.create_cell(name)
        for (layer, datatype), box in boxes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def figures(tmp_path, boxes):
    path = write_gds(tmp_path / "case.gds", boxes)
    values, _ = own_rules.measure(str(path))
    return values


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x, y, x + 1, y + 1))]


def line_pair(layer, wide_width, other_width, space, wide_span, other_span, wide_first=True, vertical=False):
    """Two lines along x, stacked in y with the given space, or along y when vertical."""
    if wide_first:
        wide_y = (0, wide_width)
        other_y = (wide_width + space, wide_width + space + other_width)
    else:
        other_y = (0, other_width)
        wide_y = (other_width + space, other_width + space + wide_width)
    boxes = []
    for (x1, x2), (y1, y2) in ((wide_span, wide_y), (other_span, other_y)):
        boxes.append((layer, (y1, x1, y2, x2) if vertical else (x1, y1, x2, y2)))
    return boxes + FAR_TIE


def wide_metal(tmp_path, boxes):
    return figures(tmp_path, boxes)["wide_metal_violations"]


# LU.b

@pytest.mark.parametrize("reach, expected", [(20.0, 0), (20.1, 1)])
@pytest.mark.parametrize("side", ["right", "left"])
def test_lub_limit(tmp_path, side, reach, expected):
    # tie at x 0..1, N+ bar starting 4 um from it
    if side == "right":
        nplus = (5, 0, 1 + reach, 1)
    else:
        nplus = (-reach, 0, -4, 1)
    values = figures(tmp_path, tie(0, 0) + [(ACTIV, nplus)])
    assert values["lub_violations"] == expected


@pytest.mark.parametrize("offset, expected", [(14.1, 0), (14.2, 1)])
def test_lub_diagonal_is_euclidean(tmp_path, offset, expected):
    # far corner at (1 + offset, 1 + offset) from the tie corner at (1, 1): 19.94 um and 20.08 um
    nplus = (10, 10, 1 + offset, 1 + offset)
    assert figures(tmp_path, tie(0, 0) + [(ACTIV, nplus)])["lub_violations"] == expected


def test_lub_counts_regions(tmp_path):
    one_bar_out_at_both_ends = tie(0, 0) + [(ACTIV, (-30, 3, 31, 4))]
    assert figures(tmp_path, one_bar_out_at_both_ends)["lub_violations"] == 1

    two_bars_out = tie(0, 0) + [(ACTIV, (5, 0, 30, 1)), (ACTIV, (-30, 0, -5, 1))]
    assert figures(tmp_path, two_bars_out)["lub_violations"] == 2


@pytest.mark.parametrize("boxes, expected", [
    ([(ACTIV, (0, 0, 1, 1))], 1),
    ([(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2))], 0),
    ([(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))], 0),
    ([(ACTIV, (0, 0, 1, 1)), (NSD_BLOCK, (0, 0, 1, 1))], 0),
    (tie(0, 0) + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 6, 1))], 1),
], ids=["no-tie", "n-tap-in-nwell", "p-active", "nsd-blocked", "tie-in-nwell"])
def test_lub_layers(tmp_path, boxes, expected):
    assert figures(tmp_path, boxes)["lub_violations"] == expected


# wide-metal spacing, just met and just missed

@ORDERS
@pytest.mark.parametrize("space, expected", [(0.22, 0), (0.21, 1)])
def test_metal1_wide_line(tmp_path, wide_first, vertical, space, expected):
    boxes = line_pair(METAL1, 0.35, 0.16, space, (0, 5), (0, 5), wide_first, vertical)
    assert wide_metal(tmp_path, boxes) == expected


@ORDERS
@pytest.mark.parametrize("space, expected", [(0.24, 0), (0.23, 1)])
def test_metal2_wide_line(tmp_path, wide_first, vertical, space, expected):
    boxes = line_pair(METAL2, 0.45, 0.2, space, (0, 5), (0, 5), wide_first, vertical)
    assert wide_metal(tmp_path, boxes) == expected


@pytest.mark.parametrize("layer", [METAL3, METAL4, METAL5], ids=["Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.24, 0), (0.23, 1)])
def test_upper_metals_wide_line(tmp_path, layer, space, expected):
    boxes = line_pair(layer, 0.45, 0.2, space, (0, 5), (0, 5))
    assert wide_metal(tmp_path, boxes) == expected


@ORDERS
@pytest.mark.parametrize("layer", [METAL1, METAL4], ids=["Metal1", "Metal4"])
@pytest.mark.parametrize("space, expected", [(0.6, 0), (0.59, 1)])
def test_very_wide_line(tmp_path, layer, wide_first, vertical, space, expected):
    boxes = line_pair(layer, 10.5, 0.5, space, (0, 10.5), (0, 10.5), wide_first, vertical)
    assert wide_metal(tmp_path, boxes) == expected


@ORDERS
@pytest.mark.parametrize("space, expected", [(5.0, 0), (4.9, 1)])
def test_topmetal2_wide_line(tmp_path, wide_first, vertical, space, expected):
    boxes = line_pair(TOPMETAL2, 5.5, 2.0, space, (0, 55), (0, 55), wide_first, vertical)
    assert wide_metal(tmp_path, boxes) == expected


# where the rules do not apply

@pytest.mark.parametrize("layer, width, space, run", [
    (METAL1, 0.3, 0.21, 5),
    (METAL2, 0.39, 0.23, 5),
    (METAL1, 10.0, 0.59, 10.5),
    (METAL3, 10.0, 0.59, 10.5),
    (TOPMETAL2, 5.0, 4.9, 55),
], ids=["Metal1", "Metal2", "Metal1-10um", "Metal3-10um", "TopMetal2"])
def test_width_at_limit_does_not_count(tmp_path, layer, width, space, run):
    boxes = line_pair(layer, width, width, space, (0, run), (0, run))
    assert wide_metal(tmp_path, boxes) == 0


@pytest.mark.parametrize("layer, width, space, wide_span, other_span, expected", [
    (METAL1, 0.35, 0.21, (0, 5), (2, 3), 0),
    (METAL1, 0.35, 0.21, (0, 5), (2, 3.1), 1),
    (METAL1, 0.35, 0.21, (0, 5), (4, 7), 0),
    (METAL1, 0.35, 0.21, (0, 5), (3.9, 6.9), 1),
    (METAL2, 0.45, 0.23, (0, 5), (2, 3), 0),
    (METAL2, 0.45, 0.23, (0, 5), (2, 3.1), 1),
    (METAL1, 10.5, 0.59, (0, 20), (5, 15), 0),
    (METAL1, 10.5, 0.59, (0, 20), (5, 15.5), 1),
    (METAL3, 10.5, 0.59, (0, 20), (5, 15), 0),
    (METAL3, 10.5, 0.59, (0, 20), (5, 15.5), 1),
    (TOPMETAL2, 5.5, 4.9, (0, 60), (5, 55), 0),
    (TOPMETAL2, 5.5, 4.9, (0, 60), (5, 56), 1),
], ids=["1.0", "1.1", "overhang-1.0", "overhang-1.1", "Metal2-1.0", "Metal2-1.1",
        "Metal1-10um", "Metal1-10.5um", "Metal3-10um", "Metal3-10.5um", "TopMetal2-50um", "TopMetal2-51um"])
def test_parallel_run(tmp_path, layer, width, space, wide_span, other_span, expected):
    boxes = line_pair(layer, width, 0.16, space, wide_span, other_span)
    assert wide_metal(tmp_path, boxes) == expected


def test_two_wide_lines_count_once(tmp_path):
    assert wide_metal(tmp_path, line_pair(METAL1, 10.5, 10.5, 0.59, (0, 10.5), (0, 10.5))) == 1
    assert wide_metal(tmp_path, line_pair(METAL1, 0.35, 0.35, 0.21, (0, 5), (0, 5))) == 1


def test_gap_failing_both_rules_counts_once(tmp_path):
    assert wide_metal(tmp_path, line_pair(METAL1, 10.5, 0.5, 0.21, (0, 10.5), (0, 10.5))) == 1


def test_lines_on_both_sides_count_twice(tmp_path):
    boxes = [(METAL1, (0, 0, 5, 0.35)), (METAL1, (0, 0.56, 5, 0.72)), (METAL1, (0, -0.37, 5, -0.21))]
    assert wide_metal(tmp_path, boxes + FAR_TIE) == 2


def test_no_check_through_a_line(tmp_path):
    # only the 0.25 um gap counts, not the 0.59 um to the third line across the middle one
    boxes = [(METAL1, (0, 0, 10.5, 10.5)), (METAL1, (0, 10.75, 10.5, 10.91)), (METAL1, (0, 11.09, 10.5, 11.39))]
    assert wide_metal(tmp_path, boxes + FAR_TIE) == 1


@pytest.mark.parametrize("width, expected", [(0.39, 0), (0.4, 1)])
def test_coarse_database_unit(tmp_path, width, expected):
    # on a 10 nm grid half of 0.39 um is not a whole number of database units
    boxes = line_pair(METAL2, width, width, 0.23, (0, 5), (0, 5))
    path = write_gds(tmp_path / "case.gds", boxes, dbu=0.01)
    assert own_rules.measure(str(path))[0]["wide_metal_violations"] == expected


def test_topmetal2_inside_inductor(tmp_path):
    boxes = line_pair(TOPMETAL2, 5.5, 2.0, 4.9, (0, 55), (0, 55)) + [(IND, (-1, -1, 56, 14))]
    assert wide_metal(tmp_path, boxes) == 0


# command line and bad input

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def refused(capsys, arguments):
    """The script exits non-zero, prints no figure and gives one line of reason."""
    assert own_rules.main(arguments) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.strip().splitlines()) == 1
    return output.err


def test_command_line_prints_figures(tmp_path):
    boxes = tie(0, 0) + [(ACTIV, (5, 0, 22, 1))] + line_pair(METAL2, 0.45, 0.2, 0.23, (0, 5), (0, 5))
    done = run(str(write_gds(tmp_path / "case.gds", boxes)))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lub_violations = 1", "wide_metal_violations = 1"]
    assert " = " not in done.stderr


def test_command_line_missing_file(tmp_path):
    done = run(str(tmp_path / "missing.gds"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_command_line_garbled_file(tmp_path):
    noise = random.Random(7)
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(noise.randrange(256) for _ in range(4096)))
    done = run(str(path))
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_truncated_file(tmp_path, capsys):
    boxes = FAR_TIE + [(METAL1, (index, 0, index + 0.5, 1)) for index in range(200)]
    path = write_gds(tmp_path / "case.gds", boxes)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    refused(capsys, [str(path)])


@pytest.mark.parametrize("cells, arguments", [
    (("TOP", "OTHER"), []),
    (("TOP",), ["--cell", "NOCELL"]),
    ((), []),
], ids=["two-tops", "unknown-cell", "no-cell"])
def test_top_cell_errors(tmp_path, capsys, cells, arguments):
    path = write_gds(tmp_path / "case.gds", FAR_TIE, cells)
    refused(capsys, [str(path), *arguments])


def test_cell_option_picks_a_top(tmp_path, capsys):
    path = write_gds(tmp_path / "case.gds", FAR_TIE, ("TOP", "OTHER"))
    assert own_rules.main([str(path), "--cell", "OTHER"]) == 0
    assert capsys.readouterr().out.splitlines() == ["lub_violations = 0", "wide_metal_violations = 0"]


def test_no_activ(tmp_path, capsys):
    path = write_gds(tmp_path / "case.gds", line_pair(METAL1, 0.35, 0.16, 0.21, (0, 5), (0, 5))[:2])
    assert "Activ" in refused(capsys, [str(path)])
