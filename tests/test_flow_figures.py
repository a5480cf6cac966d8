import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "flow_figures.py"

UNITS = """\
 time 1ns
 capacitance 1pF
 resistance 1kohm
"""


def summary(corner, side, rows):
    lines = [f"==== {corner} {side}", "Group                                    Slack",
             "----------------------------------------------"]
    lines += [f"{group:<36} {slack:>9.4f}" for group, slack in rows]
    return "\n".join(lines) + "\n\n"


def report(slow_max, slow_min, fast_max, fast_min, tail="==== paths\nStartpoint: en_sync[1]\n==== end\n"):
    return (UNITS + summary("slow", "max", slow_max) + summary("slow", "min", slow_min)
            + summary("fast", "max", fast_max) + summary("fast", "min", fast_min) + tail)


# Section order, groups and row layout as OpenSTA's report_checks -format slack_only wrote them
# for the routed controller.
TYPICAL = report(
    [("asynchronous", 30516.3164), ("path delay", 4.6520), ("clk", 24413.0391)],
    [("asynchronous", 0.5273), ("clk", 0.3046)],
    [("asynchronous", 30516.9688), ("path delay", 4.8591), ("clk", 24413.5293)],
    [("asynchronous", 0.1737), ("clk", 0.0952)],
)

ROUTE = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 16 violations.
[INFO DRT-0199]   Number of violations = 16.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
Total wire length = 888 um.
"""


def run(folder, slack_text, route_text=ROUTE):
    slack = folder / "slack.rpt"
    route = folder / "5_2_route.log"
    if slack_text is not None:
        slack.write_text(slack_text)
    if route_text is not None:
        route.write_text(route_text)
    return subprocess.run([sys.executable, str(SCRIPT), "--slack", str(slack), "--route", str(route)],
                          capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    pairs = [line.split(" = ") for line in done.stdout.splitlines()]
    assert [name for name, _ in pairs] == ["setup_slack_ns", "hold_slack_ns", "route_violations"]
    return {name: float(value) for name, value in pairs}


def refused(done, words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert words in done.stderr


# Known answer

def test_known_answer(tmp_path):
    assert figures(run(tmp_path, TYPICAL)) == {
        "setup_slack_ns": 4.652, "hold_slack_ns": 0.0952, "route_violations": 0}


def test_negative_slack_is_kept(tmp_path):
    text = report([("clk", -1.25)], [("clk", 0.5)], [("clk", 3.0)], [("clk", -0.0375)])
    result = figures(run(tmp_path, text))
    assert result["setup_slack_ns"] == -1.25
    assert result["hold_slack_ns"] == -0.0375


# Worst of corners and groups, in both orders

@pytest.mark.parametrize("slow, fast", [(2.5, 7.0), (7.0, 2.5)])
def test_setup_is_worst_corner(tmp_path, slow, fast):
    text = report([("clk", slow)], [("clk", 1.0)], [("clk", fast)], [("clk", 1.0)])
    assert figures(run(tmp_path, text))["setup_slack_ns"] == 2.5


@pytest.mark.parametrize("slow, fast", [(0.2, 0.05), (0.05, 0.2)])
def test_hold_is_worst_corner(tmp_path, slow, fast):
    text = report([("clk", 9.0)], [("clk", slow)], [("clk", 9.0)], [("clk", fast)])
    assert figures(run(tmp_path, text))["hold_slack_ns"] == 0.05


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3)])
def test_worst_group_in_a_corner(tmp_path, first, second):
    rows = [("asynchronous", first), ("clk", second)]
    text = report(rows, rows, [("clk", 9.0)], [("clk", 9.0)])
    result = figures(run(tmp_path, text))
    assert result["setup_slack_ns"] == 0.3
    assert result["hold_slack_ns"] == 0.3


@pytest.mark.parametrize("first, last", [(16, 0), (0, 3)])
def test_route_takes_the_last_pass(tmp_path, first, last):
    log = (f"[INFO DRT-0199]   Number of violations = {first}.\n"
           f"[INFO DRT-0199]   Number of violations = {last}.\n")
    assert figures(run(tmp_path, TYPICAL, log))["route_violations"] == last


# Missing or garbled input

def test_missing_report(tmp_path):
    refused(run(tmp_path, None), "does not exist")


def test_missing_route_log(tmp_path):
    refused(run(tmp_path, TYPICAL, None), "does not exist")


def test_missing_section(tmp_path):
    text = TYPICAL.replace("==== fast min", "==== paths")
    refused(run(tmp_path, text), "no section 'fast min'")


def test_empty_section(tmp_path):
    text = report([("clk", 1.0)], [], [("clk", 1.0)], [("clk", 1.0)])
    refused(run(tmp_path, text), "no path group")


def test_no_paths(tmp_path):
    text = TYPICAL.replace(f"{'clk':<36} {0.0952:>9.4f}", "No paths found.")
    refused(run(tmp_path, text), "no constrained path")


def test_truncated_report(tmp_path):
    refused(run(tmp_path, TYPICAL.replace("==== end\n", "")), "incomplete")


def test_garbled_slack(tmp_path):
    text = TYPICAL.replace("0.3046", "0.30x6")
    refused(run(tmp_path, text), "not a number")


def test_infinite_slack(tmp_path):
    text = TYPICAL.replace("0.3046", "INF")
    refused(run(tmp_path, text), "not a finite slack")


def test_tool_message_in_a_section(tmp_path):
    text = TYPICAL.replace("==== slow min\n", "==== slow min\n[WARNING STA-0001] late arrival 5\n")
    refused(run(tmp_path, text), "unparsed line")


def test_wrong_units(tmp_path):
    refused(run(tmp_path, TYPICAL.replace("time 1ns", "time 1ps")), "time 1ns")


def test_route_without_count(tmp_path):
    refused(run(tmp_path, TYPICAL, "Total wire length = 888 um.\n"), "no 'Number of violations'")


def test_garbled_route_count(tmp_path):
    refused(run(tmp_path, TYPICAL, "[INFO DRT-0199]   Number of violations = many.\n"), "unparsed violation count")
