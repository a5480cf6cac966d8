#!/usr/bin/env python3
"""Centroids of the matched device groups of a drawn cell, read from Magic's extraction of its GDS."""

import argparse
import itertools
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Members are instances of cells/CELL.spice; a member's fingers are every extracted device with
# the instance's model, gate, bulk, drain and source nets and finger size.
GROUPS = {
    "theda_gm": {
        "quad": {"INP": ["XM1A"], "INN": ["XM1B"], "FB": ["XM2A"], "REF": ["XM2B"]},
        "tail": {"t1": ["XMT11", "XMT12", "XMT13", "XMT1C"], "t2": ["XMT21", "XMT22", "XMT23", "XMT2C"]},
        "X-mirror": {"diode": ["XMXD1", "XMXD2", "XMXD3"], "output": ["XMXO1", "XMXO2", "XMXO3"]},
        "Y-mirror": {"diode": ["XMYD1", "XMYD2", "XMYD3"], "output-A": ["XMYOA1", "XMYOA2", "XMYOA3"],
                     "output-B": ["XMYOB1", "XMYOB2", "XMYOB3"]},
        "turn-round": {"diode": ["XMTR1", "XMTR2"], "GP-A": ["XMGPA1", "XMGPA2"], "GP-B": ["XMGPB1", "XMGPB2"]},
    },
    "theda_out": {
        "output-PMOS": {"MP": ["XMP"], "MDP1": ["XMDP1"]},
        "floating-PMOS": {"MFP": ["XMFP"], "MDP2": ["XMDP2"]},
        "output-NMOS": {"MN": ["XMN"], "MDN1": ["XMDN1"]},
        "floating-NMOS": {"MFN": ["XMFN"], "MDN2": ["XMDN2"]},
    },
}

# Devices that are in no group, and why. The cascodes pass their current and set no ratio; the
# stack sources of theda_out copy the bias cell's masters, which lie outside the cell; the
# power-down switches are off in operation.
LEFT_OUT = {
    "theda_gm": {"XMXC XMXOC XMYC XMYOC XMTRC XMGPC": "cascodes, which set no current ratio"},
    "theda_out": {"XMSP XMSP0 XMSN XMSN0": "stack sources, matched to masters in theda_bias",
                  "XMFNC": "cascode, which sets no current ratio",
                  "XMOFFP XMOFFN XMOFFFP XMOFFFN": "power-down switches, off in operation"},
}

MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos")
SUFFIX = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}
VALUE = re.compile(r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)([a-zA-Z]?)")


class CentroidError(Exception):
    pass


# schematic

def micron(text, where):
    """A length of the subcircuit in um (w=10u, l=0.5u)."""
    match = VALUE.fullmatch(text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise CentroidError(f"{where}: cannot read the length {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def read_subcircuit(text, cell):
    """{instance: (model, drain, gate, source, bulk, finger_w, l, fingers)} of the MOS in CELL."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside, seen = {}, False, False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            seen = seen or inside
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            name = fields[0]
            params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            for key in ("w", "l"):
                if key not in params:
                    raise CentroidError(f"{cell} {name} has no {key}=")
            if "m" in params:
                raise CentroidError(f"{cell} {name} carries m=, which the layout does not repeat")
            fingers = params.get("ng", "1")
            if not fingers.isdigit() or int(fingers) < 1:
                raise CentroidError(f"{cell} {name} has ng={fingers}")
            fingers = int(fingers)
            drain, gate, source, bulk = fields[1:5]
            devices[name] = (fields[5], drain, gate, source, bulk,
                             micron(params["w"], name) / fingers, micron(params["l"], name), fingers)
    if not seen:
        raise CentroidError(f"no subcircuit {cell}")
    if not devices:
        raise CentroidError(f"the subcircuit {cell} holds no MOS")
    return devices


# extraction

def read_extraction(text):
    """MOS fingers of a Magic .ext file: (model, gate, {drain, source}, bulk, w, l, x, y), with the
    gate's centre in um."""
    unit = None
    fingers = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("scale "):
            fields = line.split()
            try:
                # the third figure is the length unit in centimicrons
                unit = float(fields[3]) * 0.01
            except (IndexError, ValueError):
                raise CentroidError(f"line {number}: garbled scale line {line!r}")
        if not line.startswith("device "):
            continue
        try:
            fields = shlex.split(line)
        except ValueError:
            raise CentroidError(f"line {number}: garbled device line {line!r}")
        if len(fields) < 3 or fields[2] not in MOS_MODELS:
            continue
        if unit is None:
            raise CentroidError("a device comes before the scale line")
        if len(fields) != 19 or not fields[7].startswith("l=") or not fields[8].startswith("w="):
            raise CentroidError(f"line {number}: garbled device line {line!r}")
        try:
            x, y = int(fields[3]) * unit, int(fields[4]) * unit
            length, width = int(fields[7][2:]) * unit, int(fields[8][2:]) * unit
        except ValueError:
            raise CentroidError(f"line {number}: garbled device line {line!r}")
        # Magic gives the lower left corner of the gate; the fingers are drawn upright.
        fingers.append((fields[2], fields[10], frozenset((fields[13], fields[16])), fields[9],
                        round(width, 4), round(length, 4), x + length / 2.0, y + width / 2.0))
    if unit is None:
        raise CentroidError("no scale line, so this is not a Magic extraction")
    if not fingers:
        raise CentroidError("the extraction holds no MOS finger")
    return fingers


def fingers_of(devices, fingers, instance):
    model, drain, gate, source, bulk, width, length, count = devices[instance]
    found = [finger for finger in fingers
             if finger[:4] == (model, gate, frozenset((drain, source)), bulk)
             and abs(finger[4] - width) < 1e-3 and abs(finger[5] - length) < 1e-3]
    if len(found) != count:
        raise CentroidError(f"{instance} has {count} fingers in the subcircuit and {len(found)} in the drawing")
    return found


def centroids(groups, devices, fingers):
    """{(group, member): (fingers, x, y)}, weighted by gate area; a finger that two members claim fails."""
    found, claimed = {}, {}
    for group, members in groups.items():
        for member, instances in members.items():
            points = []
            for instance in instances:
                if instance not in devices:
                    raise CentroidError(f"{group} {member}: no {instance} in the subcircuit")
                for finger in fingers_of(devices, fingers, instance):
                    if id(finger) in claimed:
                        raise CentroidError(f"a finger at {finger[6]:.3f} {finger[7]:.3f} belongs to both "
                                            f"{claimed[id(finger)]} and {instance}")
                    claimed[id(finger)] = instance
                    points.append(finger)
            area = sum(finger[4] * finger[5] for finger in points)
            x = sum(finger[4] * finger[5] * finger[6] for finger in points) / area
            y = sum(finger[4] * finger[5] * finger[7] for finger in points) / area
            found[(group, member)] = (len(points), x, y)
    return found


def worst_distance(groups, found):
    """The largest distance between two centroids of one group, and that group."""
    worst = (0.0, None)
    for group, members in groups.items():
        for first, second in itertools.combinations(members, 2):
            distance = math.dist(found[(group, first)][1:], found[(group, second)][1:])
            if distance > worst[0]:
                worst = (distance, group)
    return worst


def extract(gds, cell, work):
    """Read GDS into Magic, extract CELL, and return its .ext text."""
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise CentroidError(f"no Magic start-up file at {rcfile} (PDK_ROOT)")
    if not Path(gds).is_file():
        raise CentroidError(f"no GDS at {gds}")
    script = Path(work) / "extract.tcl"
    script.write_text(f"gds read {Path(gds).resolve()}\nload {cell}\nselect top cell\nextract all\nquit -noprompt\n")
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=work,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise CentroidError("magic is not on PATH")
    except subprocess.TimeoutExpired:
        raise CentroidError("Magic's extraction ran past 300 s")
    result = Path(work) / f"{cell}.ext"
    if run.returncode != 0 or not result.is_file():
        raise CentroidError(f"Magic wrote no {cell}.ext:\n{(run.stdout + run.stderr)[-800:]}")
    return result.read_text()


def measure(gds, cell, schematic=None):
    """Centroids of CELL's groups in the drawing, and the worst distance."""
    if cell not in GROUPS:
        raise CentroidError(f"no groups for {cell}")
    schematic = schematic or ROOT / "cells" / f"{cell}.spice"
    devices = read_subcircuit(Path(schematic).read_text(), cell)
    with tempfile.TemporaryDirectory() as work:
        fingers = read_extraction(extract(gds, cell, work))
    found = centroids(GROUPS[cell], devices, fingers)
    return found, worst_distance(GROUPS[cell], found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", help="default: cells/CELL.spice")
    arguments = parser.parse_args()
    found, (distance, group) = measure(arguments.gds, arguments.cell, arguments.schematic)
    for (name, member), (count, x, y) in found.items():
        print(f"centroid {name} {member}: {count} fingers at {x:.3f} {y:.3f}")
    for instances, reason in LEFT_OUT.get(arguments.cell, {}).items():
        print(f"left out {instances}: {reason}")
    print(f"worst_um = {distance:.4f} ({group or 'no group apart'})")


if __name__ == "__main__":
    try:
        main()
    except (CentroidError, OSError) as error:
        print(f"layout_centroids: {error}", file=sys.stderr)
        sys.exit(1)
