"""Library LEF check tests"""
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
    ("no_size.lef", "MACRO wo_case_xy has no SIZE"),
    ("size_garbled.lef", "MACRO wo_case_xy: cannot read SIZE 0,960 BY 3.360 ;"),
])
def test_garbled_or_missing_fails(name, says):
    proc = run(name)
    assert proc.returncode == 1
    assert says in proc.stderr


# Pin landings clear of the rails.
@pytest.mark.parametrize("name", ["landing_track2.lef", "landing_track6.lef",
                                  "landing_vertical.lef", "landing_two_rects.lef",
                                  "landing_rail_and_inner.lef"])
def test_inner_landing_passes(name):
    proc = run(name)
    assert proc.returncode == 0, proc.stderr


# Next to a rail, 5 nm short of a pad, or 10 nm off the Metal2 track.
@pytest.mark.parametrize("name", ["landing_track1.lef", "landing_track7.lef",
                                  "landing_narrow.lef", "landing_off_track.lef"])
def test_no_inner_landing_fails(name):
    proc = run(name)
    assert proc.returncode == 1
    assert "MACRO wo_case_pin PIN A has no Via1 landing on Metal1 tracks 2 to 6" in proc.stderr


def test_garbled_rect_fails(tmp_path):
    with open(os.path.join(CASES, "landing_track2.lef")) as f:
        text = f.read()
    path = tmp_path / "garbled.lef"
    path.write_text(text.replace("RECT 0.575 0.735 0.865 0.945", "RECT 0.575 0.735 0.86x 0.945"))
    proc = run(str(path))
    assert proc.returncode == 1
    assert "PIN A: cannot read RECT" in proc.stderr


# The library LEF before its pins gained landings clear of the rails.
def test_library_before_inner_landings_fails():
    proc = run("wovix_rail_landings.lef")
    assert proc.returncode == 1
    assert "MACRO wo_inv_1 PIN Y has no Via1 landing" in proc.stderr
    assert "MACRO wo_xnor2tg_1 PIN A has no Via1 landing" in proc.stderr
    assert proc.stderr.count("has no Via1 landing") == 2


# Width limits: each limited cell at its limit, and one site past it.
@pytest.mark.parametrize("name", ["mux_10_sites.lef", "fa_17_sites.lef"])
def test_at_width_limit_passes(name):
    proc = run(name)
    assert proc.returncode == 0, proc.stderr


@pytest.mark.parametrize("name, says", [
    ("mux_11_sites.lef", "MACRO wo_mux2tg_1 is 11 sites wide, past the plan's width limit of 10"),
    ("fa_18_sites.lef", "MACRO wo_fa14tg_1 is 18 sites wide, past the plan's width limit of 17"),
])
def test_past_width_limit_fails(name, says):
    proc = run(name)
    assert proc.returncode == 1
    assert says in proc.stderr
