"""The committed ECG-like test input is what its generator writes."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_case_matches_generator(tmp_path):
    output = tmp_path / "ecg_source.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "make_ecg.py"), "--output", str(output)], check=True)
    assert output.read_bytes() == (ROOT / "tests" / "cases" / "ecg_source.spice").read_bytes()
