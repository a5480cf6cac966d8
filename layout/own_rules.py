#!/usr/bin/env python3
"""Latch-up rule LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS file."""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layer and datatype (sg13g2.lyp, drc/rule_decks/layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0

# The 20 um circle is a 512-gon. Its sagitta is below half a nanometre, so the reach of a
# tie is good to the 1 nm grid, and a tie's straight sides move out by exactly 20 um.
CIRCLE_VERTICES = 512

# layer, area where wide lines are not judged (inductors for TM2.bR), and the rules:
# name, width above, run above, space
WIDE_METAL_RULES = [("Metal1", (8, 0), None, [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)])]
for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    WIDE_METAL_RULES.append(
        (f"Metal{number}", (layer, 0), None,
         [(f"M{number}.e", 0.39, 1.0, 0.24), (f"M{number}.f", 10.0, 10.0, 0.6)]))
WIDE_METAL_RULES.append(("TopMetal2", (134, 0), IND, [("TM2.bR", 5.0, 50.0, 5.0)]))

# Metal is measured on a grid of half a database unit, so that half of every width limit
# is a whole number and the opening below keeps exactly the lines wider than the limit.
METAL_SCALE = 2


class CheckError(Exception):
    pass


def open_layout(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise CheckError(f"cannot read {path}: {reason}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"several top cells in {path} ({names}), choose one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer, scale=1):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index), db.ICplxTrans(scale, 0, False, 0, 0))


def circle(radius):
    points = []
    for step in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * step / CIRCLE_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def latch_up(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise CheckError(f"no Activ {ACTIV[0]}/{ACTIV[1]} in cell {cell.name}, nothing to judge")

    # derived layers as the kit defines them
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL)
    psd = shapes(layout, cell, PSD)
    nplus = ((activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell).merged()
    ties = (activ & psd & pwell).merged()

    # Region.minkowski_sum takes seconds on a guard ring with holes, so we build the same
    # reach from a band along every tie edge and a circle on every vertex.
    radius = round(TIE_REACH_UM / layout.dbu)
    disk = circle(radius)
    edges = ties.edges()
    reach = ties + edges.extended(0, 0, radius, radius, False)
    for edge in edges.each():
        reach.insert(disk.moved(edge.p1.x, edge.p1.y))

    # A violation is one merged N+ region with any area outside the reach of every tie,
    # so a long bar that runs out of reach at both ends counts once.
    beyond = nplus - reach
    violations = nplus.overlapping(beyond).count()
    detail = (f"LU.b: {violations} of {nplus.count()} N+ regions outside NWell reach beyond "
              f"{TIE_REACH_UM:g} um of a substrate tie ({ties.count()} ties)")
    return violations, [detail]


def wide_metal(layout, cell):
    unit = layout.dbu / METAL_SCALE

    def units(micron):
        return round(micron / unit)

    total = 0
    details = []
    for name, layer, excluded, rules in WIDE_METAL_RULES:
        metal = shapes(layout, cell, layer, METAL_SCALE).merged()
        judged = metal - shapes(layout, cell, excluded, METAL_SCALE) if excluded else metal
        outline = metal.edges()
        markers = db.Region()
        counts = []

        for rule, width, run, space in rules:
            # wide lines by opening, their sides on the drawn outline
            half = units(width) // 2
            wide = judged.sized(-half).sized(half) & judged
            wide_sides = wide.edges() & outline

            # Every gap below the space is found first, without a run limit, and kept when its
            # side along a wide line is longer than the run. We search the metal against itself
            # because a separation check of the metal against its wide part finds no gap between
            # two wide lines (the coincident wide edges shield it).
            gaps = metal.space_check(units(space), False, db.Metrics.Projection).polygons()
            runs = (gaps.edges() & wide_sides).merged().with_length(units(run) + 1, None, False)
            flagged = gaps.interacting(runs)

            counts.append(f"{rule} {flagged.merged().count()}")
            markers += flagged

        # A violation is one merged marker, so a gap that fails both rules of a layer counts
        # once and a wide line with a close neighbour on each side counts twice.
        count = markers.merged().count()
        total += count
        details.append(f"{name}: {count} wide-metal violations ({', '.join(counts)})")

    return total, details


def measure(path, cell_name=None):
    layout, cell = open_layout(path, cell_name)
    lub, lub_details = latch_up(layout, cell)
    wide, wide_details = wide_metal(layout, cell)
    figures = {"lub_violations": lub, "wide_metal_violations": wide}
    return figures, lub_details + wide_details


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS file.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="top cell (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        figures, details = measure(arguments.gds, arguments.cell)
    except CheckError as error:
        print(f"own_rules: {error}", file=sys.stderr)
        return 1

    for line in details:
        print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
