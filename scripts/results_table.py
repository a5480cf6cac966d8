#!/usr/bin/env python3
"""Usage: python3 scripts/results_table.py VALUES_CSV [CORNER] [--config CONFIG]

Prints a Markdown table of each row's range at CORNER (default tt). With --config, the netlist
column also names the cells that the configuration reads from a layout and that the row's bench
reaches through its subcircuits: the sign-off command runs those extracted, while it labels the
values by the netlist of the whole design.
"""

import csv
import glob
import os
import sys
import tomllib
from collections import OrderedDict


def load(config):
    """The configuration with its includes merged: library, cells, benches and rows."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    merged = {"library": {}, "cell": [], "bench": [], "spec": []}
    if "include" in data:
        merged = load(data["include"])
    merged["library"].update(data.get("library", {}))
    for key in ("cell", "bench", "spec"):
        merged[key] += data.get(key, [])
    return merged


def instances(path):
    """Subcircuit names instantiated by the X lines of a SPICE file."""
    names = set()
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0][0] in "xX":
                plain = [word for word in words[1:] if "=" not in word]
                if plain:
                    names.add(plain[-1].lower())
    return names


def reached(deck, children):
    """Every subcircuit that a deck reaches, through the project's cells and bench fixtures."""
    seen = set()
    todo = list(instances(deck))
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        todo += children.get(name, [])
    return seen


def drawn_by_row(config):
    """For each row, the drawn cells that its bench reaches."""
    data = load(config)
    library = data["library"]
    default = library.get("layout", "")
    own = {entry["name"]: entry for entry in data["cell"]}
    drawn = [name for name in library.get("cells", []) if own.get(name, {}).get("layout", default)]
    children = {}
    for path in glob.glob("cells/*.spice") + glob.glob("benches/*.spice"):
        with open(path) as handle:
            current = None
            for line in handle:
                words = line.split()
                if words and words[0].lower() == ".subckt":
                    current = words[1].lower()
                    children.setdefault(current, [])
                elif words and words[0].lower() == ".ends":
                    current = None
                elif current and words and words[0][0] in "xX":
                    plain = [word for word in words[1:] if "=" not in word]
                    if plain:
                        children[current].append(plain[-1].lower())
    decks = {bench["name"]: bench.get("deck") for bench in data["bench"]}
    result = {}
    for row in data["spec"]:
        bench = row.get("figure", "").split(".")[0]
        deck = decks.get(bench)
        if not deck or not os.path.exists(deck):
            continue
        names = reached(deck, children)
        result[row["name"]] = [cell for cell in drawn if cell.lower() in names]
    return result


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
    drawn = drawn_by_row(config) if config else {}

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
        if drawn.get(name) and netlist == "schematic":
            netlist = ", ".join(drawn[name]) + " extracted, other cells schematic"
        print(f"| {name} | {shown} | {unit} | {count} | {netlist} |")


if __name__ == "__main__":
    main(sys.argv)
