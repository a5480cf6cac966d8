#!/usr/bin/env python3
"""Setup and hold slack of the routed controller and its detailed-route violations."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SIDES = {"max": "setup_slack_ns", "min": "hold_slack_ns"}

SECTION = re.compile(r"^==== (\S+)(?: (\S+))?\s*$")
GROUP_ROW = re.compile(r"^(\S.*?)\s+(\S+)\s*$")
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(.*?)\s*$")


class FigureError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{what} {path} does not exist")
    return path.read_text(errors="replace").splitlines()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: '{text}' is not a finite slack")
    return value


def parse_slack(path):
    """Worst slack of each group, by (corner, side), from the summary sections of slack.tcl."""
    lines = read_text(path, "timing report")
    if not any(line.split() == ["time", "1ns"] for line in lines):
        raise FigureError(f"{path}: no 'time 1ns' in the units, so the slacks are not in ns")

    groups = {}
    section = None
    ended = False
    for index, line in enumerate(lines, start=1):
        where = f"{path}:{index}"
        match = SECTION.match(line)
        if match:
            name, side = match.groups()
            if name == "end":
                ended = True
                section = None
            elif name == "paths":
                section = None
            elif name in CORNERS and side in SIDES:
                key = (name, side)
                if key in groups:
                    raise FigureError(f"{where}: section '{name} {side}' appears twice")
                groups[key] = {}
                section = key
            else:
                raise FigureError(f"{where}: unknown section '{line.strip()}'")
            continue

        # Only the summary sections are read, and every line in them must parse.
        if section is None or not line.strip():
            continue
        if line.split() == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if "No paths found" in line:
            raise FigureError(f"{where}: no constrained path in section '{' '.join(section)}'")
        match = GROUP_ROW.match(line)
        if not match or line.startswith("["):
            raise FigureError(f"{where}: unparsed line '{line.strip()}'")
        group, text = match.groups()
        groups[section][group] = number(text, where)

    if not ended:
        raise FigureError(f"{path}: no '==== end', the report is incomplete")
    for corner in CORNERS:
        for side in SIDES:
            if (corner, side) not in groups:
                raise FigureError(f"{path}: no section '{corner} {side}'")
            if not groups[(corner, side)]:
                raise FigureError(f"{path}: section '{corner} {side}' has no path group")
    return groups


def parse_route(path):
    """Violations left by the last detailed-route pass of the log."""
    counts = []
    for index, line in enumerate(read_text(path, "route log"), start=1):
        match = VIOLATIONS.search(line)
        if not match:
            continue
        text = match.group(1).rstrip(".")
        if not text.isdigit():
            raise FigureError(f"{path}:{index}: unparsed violation count '{line.strip()}'")
        counts.append(int(text))
    if not counts:
        raise FigureError(f"{path}: no 'Number of violations' line, detailed routing did not report")
    return counts[-1]


def figures(slack_path, route_path):
    groups = parse_slack(slack_path)
    result = {}
    for side, name in SIDES.items():
        result[name] = min(min(groups[(corner, side)].values()) for corner in CORNERS)
    result["route_violations"] = parse_route(route_path)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", required=True, help="report written by flow/slack.tcl")
    parser.add_argument("--route", required=True, help="log of the flow's detailed routing step")
    options = parser.parse_args(argv)

    try:
        result = figures(options.slack, options.route)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
