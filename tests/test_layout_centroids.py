"""Centroids of the Gm stage's matched groups, as the layout script prints them."""

import itertools
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIMIT_UM = 1.0

# fingers of each member, as cells/theda_gm.spice sizes them in 10 um fingers
GROUPS = {
    "quad": {"INP": 20, "INN": 20, "FB": 20, "REF": 20},
    "tail": {"t1": 20, "t2": 20},
    "X-mirror": {"diode": 6, "output": 6},
    "Y-mirror": {"diode": 6, "output-A": 6, "output-B": 6},
    "turn-round": {"diode": 4, "GP-A": 4, "GP-B": 4},
}

LINE = re.compile(r"centroid (\S+) (\S+): (\d+) fingers at (-?\d+\.\d+) (-?\d+\.\d+)")


class LogError(Exception):
    pass


def read_centroids(log):
    """{(group, member): (fingers, x, y)} from the log; every member of GROUPS must be there once."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("centroid"):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise LogError(f"garbled centroid line: {line!r}")
        group, member, count, x, y = match.groups()
        if (group, member) in found:
            raise LogError(f"centroid of {group} {member} printed twice")
        found[(group, member)] = (int(count), float(x), float(y))

    missing = [f"{group} {member}" for group, members in GROUPS.items()
               for member in members if (group, member) not in found]
    if missing:
        raise LogError("no centroid for " + ", ".join(missing))
    return found


def worst_distance(found):
    """The largest distance between two centroids of one group, and that group."""
    worst = (0.0, None)
    for group, members in GROUPS.items():
        for first, second in itertools.combinations(members, 2):
            distance = math.dist(found[(group, first)][1:], found[(group, second)][1:])
            if distance > worst[0]:
                worst = (distance, group)
    return worst


def test_drawn_groups_share_their_centroids():
    built = subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True, text=True)
    found = read_centroids(built.stdout)

    for group, members in GROUPS.items():
        for member, fingers in members.items():
            assert found[(group, member)][0] == fingers, f"{group} {member}"
    distance, group = worst_distance(found)
    assert distance <= LIMIT_UM, f"{group} centroids {distance:.3f} um apart"


# reading the log

def log_text(moves=None):
    """A log with every centroid at (1, 2), some moved by {(group, member): (dx, dy)}."""
    moves = moves or {}
    lines = ["Loading \"layout/theda_gm.tcl\" from command line."]
    for group, members in GROUPS.items():
        for member, fingers in members.items():
            dx, dy = moves.get((group, member), (0, 0))
            lines.append(f"centroid {group} {member}: {fingers} fingers at {1 + dx:.3f} {2 + dy:.3f}")
    lines.append("theda_gm: 223.12 x 136.69 um, 30498 um2")
    return "\n".join(lines) + "\n"


def test_known_distances():
    assert worst_distance(read_centroids(log_text())) == (0.0, None)

    distance, group = worst_distance(read_centroids(log_text({("X-mirror", "output"): (0.6, -0.8)})))
    assert (distance, group) == (pytest.approx(1.0), "X-mirror")

    # two members moved apart by 0.7 um each way are 1.4 um apart, not 0
    distance, group = worst_distance(read_centroids(log_text({("quad", "FB"): (-0.7, 0), ("quad", "REF"): (0.7, 0)})))
    assert (distance, group) == (pytest.approx(1.4), "quad")


@pytest.mark.parametrize("first, second", [
    (("tail", "t2"), ("turn-round", "GP-B")),
    (("turn-round", "GP-B"), ("tail", "t2")),
], ids=["tail-first", "turn-round-first"])
def test_worst_group_in_both_orders(first, second):
    distance, group = worst_distance(read_centroids(log_text({first: (0, 0.5), second: (0, 1.5)})))
    assert (distance, group) == (pytest.approx(1.5), second[0])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("centroid Y-mirror output-B: 6 fingers at 1.000 2.000\n", ""),
    lambda text: "",
], ids=["one-line", "empty-log"])
def test_missing_centroid_fails(change):
    with pytest.raises(LogError, match="no centroid"):
        read_centroids(change(log_text()))


@pytest.mark.parametrize("line", [
    "centroid quad INP: 20 fingers at 1.000",
    "centroid quad INP: 20 fingers at nan nan",
    "centroid quad INP 20 fingers at 1.000 2.000",
    "centroid turn-round diode: fingers at 1.000 2.000",
], ids=["one-coordinate", "not-a-number", "no-colon", "no-count"])
def test_garbled_centroid_fails(line):
    text = log_text().replace("centroid quad INP: 20 fingers at 1.000 2.000", line)
    with pytest.raises(LogError, match="garbled"):
        read_centroids(text)


def test_repeated_centroid_fails():
    text = log_text() + "centroid tail t1: 20 fingers at 5.000 2.000\n"
    with pytest.raises(LogError, match="twice"):
        read_centroids(text)
