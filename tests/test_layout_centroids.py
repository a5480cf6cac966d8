"""Centroids of the drawn cells' matched groups, read from Magic's extraction of each GDS."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import layout_centroids as centroids  # noqa: E402

LIMIT_UM = 1.0
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True, text=True)
    return ROOT / "build" / "layout"


@pytest.mark.parametrize("cell", sorted(centroids.GROUPS))
def test_drawn_groups_share_their_centroids(built, cell):
    found, (distance, group) = centroids.measure(built / f"{cell}.gds", cell)
    assert set(found) == {(name, member) for name, members in centroids.GROUPS[cell].items() for member in members}
    assert distance <= LIMIT_UM, f"{cell}: {group} centroids {distance:.3f} um apart"


def test_swapped_quad_fingers_fail(tmp_path):
    """The planted swap of two quad fingers, drawn in a copy, moves INP and INN apart."""
    for folder in ("layout", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = ROOT / "tests" / "faults" / "quad_fingers_swapped.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    rcfile = Path(centroids.os.environ["PDK_ROOT"]) / MAGICRC
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "layout/theda_gm.tcl"],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, check=True, capture_output=True)
    found, (distance, group) = centroids.measure(tmp_path / "build" / "layout" / "theda_gm.gds", "theda_gm",
                                                 tmp_path / "cells" / "theda_gm.spice")
    assert group == "quad"
    assert distance > 5 * LIMIT_UM


# reading the subcircuit and the extraction

SUBCIRCUIT = """* two mirror halves
.subckt pair VDD VSS A B G
XMA A G VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XMB B G VSS VSS sg13_hv_nmos w=2u
+ l=2u ng=1
XMC B G VSS VSS sg13_hv_pmos w=2u l=2u ng=1
.ends pair
"""

GROUPS = {"pair": {"A": ["XMA"], "B": ["XMB"]}}


def device(model, gate, drain, source, bulk, x, y, width=2.0, length=2.0):
    """A device line as Magic writes it, at a length unit of 5 nm."""
    return (f'device msubckt {model} {round(x / 0.005)} {round(y / 0.005)} {round(x / 0.005) + 1} '
            f'{round(y / 0.005) + 1} l={round(length / 0.005)} w={round(width / 0.005)} "{bulk}" "{gate}" 800 0 '
            f'"{drain}" {round(width / 0.005)} 0 "{source}" {round(width / 0.005)} 0')


def extraction(a_points, b_points):
    lines = ["timestamp 1", "version 8.3", "tech ihp-sg13g2", "scale 1000 1 0.5"]
    lines += [device("sg13_hv_nmos", "G", "A", "VSS", "VSS", x, y) for x, y in a_points]
    lines += [device("sg13_hv_nmos", "G", "VSS", "B", "VSS", x, y) for x, y in b_points]
    lines.append(device("sg13_hv_nmos", "VSS", "VSS", "VSS", "VSS", 50.0, 0.0))
    return "\n".join(lines) + "\n"


def measure(text):
    devices = centroids.read_subcircuit(SUBCIRCUIT, "pair")
    found = centroids.centroids(GROUPS, devices, centroids.read_extraction(text))
    return found, centroids.worst_distance(GROUPS, found)


def test_subcircuit_counts_and_sizes():
    devices = centroids.read_subcircuit(SUBCIRCUIT, "pair")
    assert devices["XMA"] == ("sg13_hv_nmos", "A", "G", "VSS", "VSS", 2.0, 2.0, 2)
    assert devices["XMB"][5:] == (2.0, 2.0, 1)


def test_known_centroids():
    # gate centres sit one half length and one half width above the corner that Magic gives
    found, (distance, group) = measure(extraction([(0.0, 0.0), (10.0, 0.0)], [(5.0, 0.0)]))
    assert found[("pair", "A")] == (2, pytest.approx(6.0), pytest.approx(1.0))
    assert found[("pair", "B")] == (1, pytest.approx(6.0), pytest.approx(1.0))
    assert (distance, group) == (pytest.approx(0.0), None)

    found, (distance, group) = measure(extraction([(0.0, 0.0), (10.0, 0.0)], [(8.0, 4.0)]))
    assert (distance, group) == (pytest.approx(5.0), "pair")


def test_worst_group_in_both_orders():
    devices = {"XA": ("sg13_hv_nmos", "A", "G", "S", "S", 1.0, 1.0, 1),
               "XB": ("sg13_hv_nmos", "B", "G", "S", "S", 1.0, 1.0, 1)}
    fingers = [("sg13_hv_nmos", "G", frozenset(("A", "S")), "S", 1.0, 1.0, 0.0, 0.0),
               ("sg13_hv_nmos", "G", frozenset(("B", "S")), "S", 1.0, 1.0, 3.0, 0.0)]
    near = {"near": {"A": ["XA"], "B": ["XA"]}}
    far = {"far": {"A": ["XA"], "B": ["XB"]}}
    for groups in ({**near, **far}, {**far, **near}):
        found = {("near", "A"): (1, 0.0, 0.0), ("near", "B"): (1, 0.5, 0.0),
                 ("far", "A"): (1, 0.0, 0.0), ("far", "B"): (1, 3.0, 0.0)}
        assert centroids.worst_distance(groups, found) == (pytest.approx(3.0), "far")
    assert centroids.centroids(far, devices, fingers)[("far", "B")] == (1, 3.0, 0.0)


def test_missing_finger_fails():
    with pytest.raises(centroids.CentroidError, match="XMA has 2 fingers in the subcircuit and 1"):
        measure(extraction([(0.0, 0.0)], [(5.0, 0.0)]))


def test_finger_of_another_size_fails():
    text = extraction([(0.0, 0.0), (10.0, 0.0)], []) + device("sg13_hv_nmos", "G", "VSS", "B", "VSS", 5.0, 0.0,
                                                                width=4.0) + "\n"
    with pytest.raises(centroids.CentroidError, match="XMB has 1 fingers in the subcircuit and 0"):
        measure(text)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("scale 1000 1 0.5\n", ""), "before the scale line"),
    (lambda text: text.replace(" l=400 ", " l=four ", 1), "garbled device line"),
    (lambda text: text.replace(' "VSS" 800 0', " 800 0", 1), "garbled device line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("device")), "no MOS finger"),
    (lambda text: "", "no scale line"),
], ids=["no-scale", "length-not-a-number", "missing-field", "no-device", "empty"])
def test_garbled_extraction_fails(change, message):
    with pytest.raises(centroids.CentroidError, match=message):
        measure(change(extraction([(0.0, 0.0), (10.0, 0.0)], [(5.0, 0.0)])))


def test_instance_missing_from_subcircuit_fails():
    devices = centroids.read_subcircuit(SUBCIRCUIT, "pair")
    with pytest.raises(centroids.CentroidError, match="no XMD in the subcircuit"):
        centroids.centroids({"pair": {"D": ["XMD"]}}, devices,
                            centroids.read_extraction(extraction([(0.0, 0.0)], [])))


def test_multiplier_and_unknown_cell_fail():
    with pytest.raises(centroids.CentroidError, match="m="):
        centroids.read_subcircuit(SUBCIRCUIT.replace("ng=2", "ng=2 m=2"), "pair")
    with pytest.raises(centroids.CentroidError, match="no subcircuit"):
        centroids.read_subcircuit(SUBCIRCUIT, "nothing")
