#!/usr/bin/env python3
"""Usage: python3 scripts/results_table.py VALUES_CSV [CORNER] [--config CONFIG]
       python3 scripts/results_table.py VALUES_CSV --every --config CONFIG [--rst]

Prints a Markdown table of each row's range at CORNER (default tt). With --config, the netlist
column also names the cells that the configuration reads from a layout and that the row's bench
reaches through its subcircuits: the sign-off command runs those extracted, while it labels the
values by the netlist of the whole design.

With --every, it prints every row of the configuration. The limit, the worst value and where it
was taken, the least, the greatest and the status are the sign-off's own, copied from the
table.md beside VALUES_CSV; this script adds the value or range at tt, the number of values and
the source of the figure (the real-number model, the RTL, the routed controller, the drawn layout
or the transistors). --rst prints the same as an RST list-table for the datasheet.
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


def drawn_cells(data):
    """Cells that the configuration reads from a layout."""
    library = data["library"]
    default = library.get("layout", "")
    own = {entry["name"]: entry for entry in data["cell"]}
    return [name for name in library.get("cells", []) if own.get(name, {}).get("layout", default)]


def drawn_by_row(config):
    """For each row, the drawn cells that its bench reaches: through its deck, or in its cell list."""
    data = load(config)
    drawn = drawn_cells(data)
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
        listed = next((entry.get("cell", []) for entry in data["bench"] if entry["name"] == bench), [])
        if isinstance(listed, str):
            listed = [listed]
        if not deck and listed:
            result[row["name"]] = [cell for cell in drawn if cell in listed]
            continue
        if not deck or not os.path.exists(deck):
            continue
        names = reached(deck, children)
        result[row["name"]] = [cell for cell in drawn if cell.lower() in names]
    return result


def source_of(row, benches, drawn):
    """Where a row's figure comes from, in words."""
    bench = benches.get(row.get("figure", "").split(".")[0], {})
    command = bench.get("command", "")
    figure = row.get("figure", "")
    if "model/characterise.py" in command:
        return "real-number model fitted at the corner to the transistors" + (
            f" ({', '.join(drawn)} extracted)" if drawn else "")
    if "run_logic" in command:
        return "controller RTL with the real-number model, Icarus"
    if "run_flow" in command:
        return "routed controller, OpenROAD"
    if "own_rules" in command or figure.endswith(".area_um2"):
        return "drawn layout"
    if command:
        return "command bench"
    if drawn:
        return ", ".join(drawn) + " extracted, other cells schematic"
    return "schematic"


TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_signoff_table(path):
    """The sign-off's table.md, keyed by its Row column."""
    if not os.path.isfile(path):
        sys.exit(f"{path}: missing; --every reads the sign-off's table.md beside the values")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]

    def cells(line):
        return [cell.strip() for cell in line.strip("|").split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        sys.exit(f"{path}: not a sign-off table (header {lines[0] if lines else 'missing'!r})")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        found = cells(line)
        if not line.startswith("|") or len(found) != len(TABLE_HEADER):
            sys.exit(f"{path} line {number}: garbled row {line!r}")
        entry = dict(zip(TABLE_HEADER, found))
        if entry["Row"] in table:
            sys.exit(f"{path} line {number}: row {entry['Row']!r} appears twice")
        table[entry["Row"]] = entry
    return table


def every_row(rows, config, signoff_table):
    """For each row of the configuration: the sign-off's limit, worst, where, least, greatest and
    status, with the range at tt, the count of values and the source."""
    data = load(config)
    benches = {bench["name"]: bench for bench in data["bench"]}
    drawn = drawn_by_row(config)
    values = OrderedDict()
    for entry in rows:
        values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    table = []
    for row in data["spec"]:
        name = row["name"]
        key = row.get("about", name)
        if key not in signoff_table:
            sys.exit(f"row {name} is not in the sign-off's table (looked for {key!r})")
        reported = signoff_table[key]
        found = values.get(name, [])
        typical = [value for place, value in found if place.split()[0] == "tt"]
        table.append({"name": name, "limit": reported["Limit"], "worst": reported["Worst"] or "no value",
                      "where": reported["Where"] or "-", "least": reported["Least"] or "-",
                      "greatest": reported["Greatest"] or "-", "status": reported["Status"],
                      "typical": (min(typical), max(typical)) if typical else None,
                      "unit": reported["Unit"], "count": len(found),
                      "source": source_of(row, benches, drawn.get(name, []))})
    return table


def shown(value):
    return f"{value:.4g}"


def typical_text(entry):
    if entry.get("typical") is None:
        return "-"
    least, greatest = entry["typical"]
    return shown(least) if least == greatest else f"{shown(least)} to {shown(greatest)}"


def print_every(table, rst):
    if rst:
        print(".. list-table::")
        print("   :header-rows: 1")
        print()
        for cells in [["Row", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Source"]] + [
                [entry["name"], entry["limit"], entry["least"] if entry["count"] else "no value",
                 typical_text(entry), entry["greatest"], entry["unit"], entry["source"]] for entry in table]:
            print(f"   * - {cells[0]}")
            for cell in cells[1:]:
                print(f"     - {cell}")
        return
    print("| Row | Limit | Worst | Where | Least | tt | Greatest | Unit | Values | Status | Source |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for entry in table:
        print(f"| {entry['name']} | {entry['limit']} | {entry['worst']} | {entry['where']} | {entry['least']} | "
              f"{typical_text(entry)} | {entry['greatest']} | {entry['unit']} | {entry['count']} | "
              f"{entry['status']} | {entry['source']} |")


def main(argv):
    args = argv[1:]
    if "--help" in args or "-h" in args:
        print(__doc__.strip())
        return
    every = "--every" in args
    rst = "--rst" in args
    args = [arg for arg in args if arg not in ("--every", "--rst")]
    config = None
    if "--config" in args:
        at = args.index("--config")
        if at + 1 >= len(args):
            sys.exit(__doc__.strip())
        config = args[at + 1]
        del args[at:at + 2]
    unknown = [arg for arg in args if arg.startswith("-")]
    if unknown:
        sys.exit(f"unknown option {unknown[0]}\n{__doc__.strip()}")
    if len(args) not in (1, 2):
        sys.exit(__doc__.strip())
    corner = args[1] if len(args) == 2 else "tt"
    try:
        with open(args[0], newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"{args[0]}: cannot read: {error}")
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        sys.exit(f"{args[0]}: not a signoff values.csv")
    for line, row in enumerate(rows, 2):
        try:
            float(row["value"])
        except (TypeError, ValueError):
            sys.exit(f"{args[0]} line {line}: value {row['value']!r} of {row['row']} is not a number")
    if every:
        if not config or len(args) != 1:
            sys.exit(__doc__.strip())
        signoff_table = read_signoff_table(os.path.join(os.path.dirname(os.path.abspath(args[0])), "table.md"))
        print_every(every_row(rows, config, signoff_table), rst)
        return
    if rst:
        sys.exit(__doc__.strip())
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
