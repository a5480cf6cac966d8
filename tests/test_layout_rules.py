"""LU.b and wide-metal spacing on the drawn blocks, built from their scripts."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True, text=True)


@pytest.mark.parametrize("cell", ["theda_gm", "theda_out"])
def test_drawn_block_has_no_rule_violation(built, cell):
    # The sign-off runs the same script as its rules bench; this test holds the figures at 0
    # as well, because that bench cannot be judged there (see signoff/pending).
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    assert gds.is_file()

    result = subprocess.run([sys.executable, str(ROOT / "layout" / "own_rules.py"), str(gds), "--cell", cell],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"lub_violations", "wide_metal_violations"}
    assert int(figures["lub_violations"]) == 0, result.stderr
    assert int(figures["wide_metal_violations"]) == 0, result.stderr
