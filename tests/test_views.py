"""The xschem views match the simulated subcircuits in cells/, and the check sees drift."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "scripts" / "check_views.sh"


def run_check(root, home, path=None):
    environment = {**os.environ, "HOME": str(home)}
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run(["/bin/bash", str(CHECK), str(root)], capture_output=True, text=True,
                          env=environment)


def test_views_match_cells():
    result = subprocess.run(["make", "views"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_changed_width_is_a_mismatch(tmp_path):
    copy = tmp_path / "project"
    for folder in ("xschem", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)

    # widen the PMOS master unit in the copy only
    view = copy / "xschem" / "theda_bias.sch"
    device = "{name=MB1\nl=10u\nw=10u\n"
    text = view.read_text()
    assert text.count(device) == 1
    view.write_text(text.replace(device, "{name=MB1\nl=10u\nw=12u\n"))

    # an empty HOME, as in CI
    home = tmp_path / "home"
    home.mkdir()
    result = run_check(copy, home)
    assert result.returncode != 0
    assert "theda_bias: MISMATCH" in result.stdout
    assert "MB1" in result.stdout
    assert "theda_ls: match" in result.stdout
    assert (copy / "build" / "views" / "theda_bias.report").is_file()


def test_missing_tool_fails(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "dirname").symlink_to(shutil.which("dirname"))
    result = run_check(ROOT, tmp_path, path=bin_folder)
    assert result.returncode != 0
    assert "xschem not found" in result.stdout


def test_divider_view_matches_generator(tmp_path):
    output = tmp_path / "theda_fb.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "make_fb.py"), "--output", str(output)], check=True)
    assert output.read_bytes() == (ROOT / "xschem" / "theda_fb.sch").read_bytes()
