"""Substrate ring around the quad and the GP and GN pins of the drawn Gm stage; pins of the output stage."""

import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "theda_gm.gds"
OUT_GDS = ROOT / "build" / "layout" / "theda_out.gds"

# GDS layer and datatype (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

QUAD_L_UM = 5.0
PIN_SPACE_UM = 2.0


@pytest.fixture(scope="module")
def drawn():
    subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True, text=True)
    layout = db.Layout()
    layout.read(str(GDS))
    return layout, layout.cell("theda_gm")


@pytest.fixture(scope="module")
def drawn_output_stage():
    subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True, text=True)
    layout = db.Layout()
    layout.read(str(OUT_GDS))
    return layout, layout.cell("theda_out")


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    assert index is not None, f"no layer {layer[0]}/{layer[1]}"
    return db.Region(cell.begin_shapes_rec(index))


def test_quad_wells_inside_one_substrate_tie(drawn):
    layout, cell = drawn
    nwell = region(layout, cell, NWELL)
    ties = ((region(layout, cell, ACTIV) & region(layout, cell, PSD)) - nwell).merged()
    # the quad's ring and the NMOS ladder are one tie
    assert ties.count() == 1

    holes = db.Region()
    for polygon in ties.each():
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))

    # quad gates, dummies included, are the only ones 5 um long
    gates = region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)
    length = round(QUAD_L_UM / layout.dbu)
    quad_gates = db.Region([box for box in gates.each() if box.bbox().width() == length])
    assert quad_gates.count() == 96

    quad_wells = nwell.merged().interacting(quad_gates)
    assert quad_wells.count() == 4
    assert quad_wells.inside(holes).count() == 4


def pin_spots(layout, cell, names):
    """Where each of the names is labelled in the top cell; each must be there once."""
    pins = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string in names:
                assert shape.text_string not in pins, f"{shape.text_string} labelled twice"
                pins[shape.text_string] = db.DPoint(shape.text_dpos.x, shape.text_dpos.y)
    assert set(pins) == set(names)
    return pins


def test_gp_and_gn_leave_together_on_the_east_edge(drawn):
    layout, cell = drawn
    pins = pin_spots(layout, cell, ("GP", "GN"))

    east = cell.dbbox().right
    for name, spot in pins.items():
        assert east - spot.x < 0.5, name
    assert pins["GP"].distance(pins["GN"]) <= PIN_SPACE_UM


def test_output_stage_takes_gp_and_gn_on_the_west_edge_and_gives_out_on_the_east(drawn_output_stage):
    layout, cell = drawn_output_stage
    pins = pin_spots(layout, cell, ("GP", "GN", "OUT"))
    box = cell.dbbox()
    for name in ("GP", "GN"):
        assert pins[name].x - box.left < 0.5, name
    assert pins["GP"].distance(pins["GN"]) <= PIN_SPACE_UM
    assert box.right - pins["OUT"].x < 1.5
