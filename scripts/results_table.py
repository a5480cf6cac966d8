#!/usr/bin/env python3
"""Usage: python3 scripts/results_table.py VALUES_CSV [CORNER]  (prints a Markdown table of each row's range at CORNER)"""

import csv
import sys
from collections import OrderedDict


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__.strip())
    corner = argv[2] if len(argv) == 3 else "tt"
    with open(argv[1], newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        sys.exit(f"{argv[1]}: not a signoff values.csv")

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
        sys.exit(f"{argv[1]}: no values at {corner}")

    print(f"| Row | {corner} | Unit | Values | Netlist |")
    print("|---|---|---|---|---|")
    for name, (least, greatest, unit, netlist, count) in ranges.items():
        shown = f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}"
        print(f"| {name} | {shown} | {unit} | {count} | {netlist} |")


if __name__ == "__main__":
    main(sys.argv)
