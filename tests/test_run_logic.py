import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    "scripts/run_logic.sh",
    "model/theda.sv",
    "model/theda_curves_tt.txt",
    "rtl/theda_ctrl.sv",
    "tests/logic/theda_ctrl_tb.sv",
    "tests/logic/theda_ctrl_reset_tb.sv",
    "tests/logic/theda_ctrl_unknown_tb.sv",
]
FIGURES = ["bench_fail", "reset_fail", "unknown_fail"]


@pytest.fixture
def tree(tmp_path):
    for name in SOURCES:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return tmp_path


def run_logic(tree):
    done = subprocess.run(["bash", "scripts/run_logic.sh", str(tree / "build")], cwd=tree,
                          capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.MULTILINE))
    return done, {name: int(value) for name, value in figures.items()}


def apply(tree, fault):
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tree,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_clean_tree_prints_three_zeros(tree):
    done, figures = run_logic(tree)
    assert done.returncode == 0, done.stderr
    assert figures == {name: 0 for name in FIGURES}


@pytest.mark.parametrize("fault, figure", [
    ("model_out_nan", "bench_fail"),
    ("ready_count_by_if", "unknown_fail"),
    ("ready_one_clock_early", "bench_fail"),
    ("ready_ignores_gain_change", "bench_fail"),
])
def test_fault_fails_its_figure(tree, fault, figure):
    apply(tree, fault)
    done, figures = run_logic(tree)
    assert done.returncode == 0, done.stderr
    assert figures[figure] > 0


def test_missing_unknown_check_fails(tree):
    (tree / "tests/logic/theda_ctrl_unknown_tb.sv").unlink()
    done, figures = run_logic(tree)
    assert done.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("change", [
    ('$display("unknown_fail = %0d", failures);', '$display("unknown_fails = %0d", failures);'),
    ('$display("unknown_fail = %0d", failures);', '$display("unknown_fail = %0d", failures); $display("unknown_fail = 0");'),
    ("    $finish;\n  end\n\nendmodule", "    $fatal(1, \"stop\");\n  end\n\nendmodule"),
])
def test_garbled_unknown_check_fails(tree, change):
    check = tree / "tests/logic/theda_ctrl_unknown_tb.sv"
    text = check.read_text()
    assert text.count(change[0]) == 1
    check.write_text(text.replace(*change))
    done, figures = run_logic(tree)
    assert done.returncode != 0
    assert "unknown_fail" not in figures
