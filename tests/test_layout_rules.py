"""LU.b and wide-metal spacing on the drawn Gm stage, built from its script."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "theda_gm.gds"


def test_drawn_gm_stage_has_no_rule_violation():
    # The sign-off runs the same script as its rules bench; this test holds the figures at 0
    # as well, because that bench cannot be judged there (see signoff/pending).
    subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True, text=True)
    assert GDS.is_file()

    result = subprocess.run([sys.executable, str(ROOT / "layout" / "own_rules.py"), str(GDS), "--cell", "theda_gm"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"lub_violations", "wide_metal_violations"}
    assert int(figures["lub_violations"]) == 0, result.stderr
    assert int(figures["wide_metal_violations"]) == 0, result.stderr
