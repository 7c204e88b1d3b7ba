"""LEF symmetry check tests"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "scripts", "check_lef.py")
CASES = os.path.join(ROOT, "tests", "cases", "lef")


def run(*names):
    paths = [n if os.path.isabs(n) else os.path.join(CASES, n) for n in names]
    return subprocess.run([sys.executable, CHECK, *paths], capture_output=True, text=True,
                          timeout=30)


def test_library_lef_flips():
    proc = run(os.path.join(ROOT, "lef", "wovix.lef"))
    assert proc.returncode == 0, proc.stderr


@pytest.mark.parametrize("name", ["flip_xy.lef", "flip_yx.lef", "block_y.lef"])
def test_passes(name):
    proc = run(name)
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""


# A MACRO that says only Y, whether a plain cell or a tap, first or last.
@pytest.mark.parametrize("names, cell", [
    (["cell_a.lef"], "wo_case_a"),
    (["tap_y.lef"], "wo_case_tap"),
    (["flip_xy.lef", "cell_a.lef"], "wo_case_a"),
    (["cell_a.lef", "flip_xy.lef"], "wo_case_a"),
])
def test_only_y_fails(names, cell):
    proc = run(*names)
    assert proc.returncode == 1
    assert f"MACRO {cell} says SYMMETRY Y, the template asks for X Y" in proc.stderr
    assert "wo_case_xy" not in proc.stderr


def test_no_symmetry_fails():
    proc = run("no_symmetry.lef")
    assert proc.returncode == 1
    assert "MACRO wo_case_nosym has no SYMMETRY" in proc.stderr


@pytest.mark.parametrize("name, says", [
    ("no_macro.lef", "holds no MACRO"),
    ("truncated.lef", "MACRO wo_case_d has no END wo_case_d"),
    ("absent.lef", "cannot read"),
])
def test_garbled_or_missing_fails(name, says):
    proc = run(name)
    assert proc.returncode == 1
    assert says in proc.stderr
