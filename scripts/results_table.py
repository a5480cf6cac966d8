#!/usr/bin/env python3
"""Usage: python3 scripts/results_table.py VALUES_CSV [CORNER] [--config CONFIG]

Prints a Markdown table of each row's range at CORNER (default tt). With --config, the netlist
column also names the cells that the configuration reads from a layout, which the sign-off
command runs extracted while it labels the values by the netlist of the whole design.
"""

import csv
import sys
import tomllib
from collections import OrderedDict


def extracted_cells(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    default = data.get("library", {}).get("layout", "")
    cells = data.get("library", {}).get("cells", [])
    own = {entry["name"]: entry for entry in data.get("cell", [])}
    drawn = []
    for name in cells:
        layout = own.get(name, {}).get("layout", default)
        if layout:
            drawn.append(name)
    return drawn


def main(argv):
    args = argv[1:]
    config = None
    if "--config" in args:
        at = args.index("--config")
        if at + 1 >= len(args):
            sys.exit(__doc__.strip())
        config = args[at + 1]
        del args[at:at + 2]
    if len(args) not in (1, 2):
        sys.exit(__doc__.strip())
    corner = args[1] if len(args) == 2 else "tt"
    with open(args[0], newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        sys.exit(f"{args[0]}: not a signoff values.csv")
    drawn = extracted_cells(config) if config else []

    ranges = OrderedDict()
    for row in rows:
        where = row["where"].split()
        if not where or where[0] != corner:
            continue
        value = float(row["value"])
        entry = ranges.setdefault(row["row"], [value, value, row["unit"], row["netlist"], 0])
        entry[0] = min(entry[0], value)
        entry[1] = max(entry[1], value)
        entry[4] += 1
    if not ranges:
        sys.exit(f"{args[0]}: no values at {corner}")

    print(f"| Row | {corner} | Unit | Values | Netlist |")
    print("|---|---|---|---|---|")
    for name, (least, greatest, unit, netlist, count) in ranges.items():
        shown = f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}"
        if drawn and netlist == "schematic":
            netlist = ", ".join(drawn) + " extracted, other cells schematic"
        print(f"| {name} | {shown} | {unit} | {count} | {netlist} |")


if __name__ == "__main__":
    main(sys.argv)
