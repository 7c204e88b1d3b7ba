"""Tap distance tests"""
import math
import os
import re
import shutil
import subprocess

import pytest

from block_tree import copy_tree
from workspace import shared_build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "decks", "tap_distance.py")
CASES = os.path.join(ROOT, "tests", "cases", "taps")
NETLIST = os.path.join(ROOT, "tests", "cases", "place", "parity40.v")
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
CELLS = ("wo_inv_1", "wo_xnor2tg_1", "wo_tap", "wo_fill_1")
ROW = re.compile(r"^row (\S+) y (\S+) (?:worst_um (\S+) at (\S+) \((\S+)\) (pmos|nmos)"
                 r"|no devices)$")


@pytest.fixture(scope="session", autouse=True)
def cell_gds():
    # Build the cells' GDS
    with shared_build("gds"):
        proc = subprocess.run(["make"] + [f"build/gds/{c}.gds" for c in CELLS], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]


def run(path, *options):
    path = path if os.path.isabs(path) else os.path.join(CASES, path)
    return subprocess.run([PYTHON, SCRIPT, path, *options], capture_output=True, text=True,
                          timeout=120)


def report(proc):
    """({row: (worst, device, cell, kind) or None}, worst, worst row, count, past lines)."""
    rows, past, worst, count = {}, [], None, None
    for line in proc.stdout.splitlines():
        m = ROW.match(line)
        if m:
            name, _, figure, device, cell, kind = m.groups()
            rows[name] = None if figure is None else (float(figure), device, cell, kind)
        elif line.startswith("past_limit "):
            past.append(line)
        elif line.startswith("tap_distance worst_um "):
            worst = line.split()[2:]
        elif line.startswith("tap_distance count "):
            count = int(line.split()[2])
        else:
            raise AssertionError(f"unexpected line: {line}")
    assert worst is not None and count is not None, proc.stdout + proc.stderr
    return rows, float(worst[0]), worst[2], count, past


@pytest.mark.parametrize("name, code, figure, count", [
    ("limit_9v9.def", 0, 9.898, 0),
    ("limit_under.def", 0, 9.998, 0),
    ("limit_over.def", 1, 10.003, 1),
    ("limit_10v1.def", 1, 10.098, 2),
])
def test_limit(name, code, figure, count):
    proc = run(name)
    assert proc.returncode == code, proc.stdout + proc.stderr
    rows, worst, row, counted, past = report(proc)
    assert rows == {"ROW_0": (figure, "inverter_0", "wo_inv_1", "nmos")}
    assert (worst, row, counted) == (figure, "ROW_0", count)
    assert len(past) == count
    assert all(" inverter_0 (wo_inv_1) " in line for line in past)
    if count:
        assert any(" nmos um %.3f " % figure in line for line in past)


@pytest.mark.parametrize("name, first, second, worst_row", [
    ("two_rows_a.def", (4.718, "inverter_far"), (6.713, "inverter_top"), "ROW_1"),
    ("two_rows_b.def", (6.713, "inverter_far"), (4.718, "inverter_top"), "ROW_0"),
])
def test_worst_row(name, first, second, worst_row):
    proc = run(name)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    rows, worst, row, count, _ = report(proc)
    assert rows["ROW_0"][:2] == first
    assert rows["ROW_1"][:2] == second
    assert (worst, row, count) == (6.713, worst_row, 0)


# A mirror in x moves wo_inv_1's Activ from x 0.52..1.33 to 0.11..0.92.
def test_orientations():
    proc = run("orientations.def")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    rows, _, _, _, _ = report(proc)
    assert {name: rows[name][:2] for name in rows} == {
        "ROW_0": (4.310, "inverter_fn"), "ROW_1": (4.310, "inverter_s"),
        "ROW_2": (4.718, "inverter_n"), "ROW_3": (4.718, "inverter_fs")}


# The worst staggered placement and a block narrower than one tap pitch
@pytest.mark.parametrize("name, rows, worst, worst_row", [
    ("staggered.def", {"ROW_0": (4.369, "inverter_0", "wo_inv_1", "nmos"),
                       "ROW_1": (8.859, "inverter_1", "wo_inv_1", "nmos"),
                       "ROW_2": (8.853, "xnor_2", "wo_xnor2tg_1", "pmos"),
                       "ROW_3": None}, 8.859, "ROW_1"),
    ("narrow.def", {"ROW_0": None, "ROW_1": (8.260, "inverter_1", "wo_inv_1", "nmos"),
                    "ROW_2": None}, 8.260, "ROW_1"),
])
def test_tap_pattern_within_limit(name, rows, worst, worst_row):
    proc = run(name)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    found, found_worst, found_row, count, _ = report(proc)
    assert found == rows
    assert (found_worst, found_row, count) == (worst, worst_row, 0)


def test_row_without_tap_fails():
    proc = run("no_tap.def")
    assert proc.returncode == 1, proc.stdout + proc.stderr
    rows, worst, row, count, past = report(proc)
    assert rows["ROW_0"][0] == 2.731
    assert rows["ROW_1"][0] == math.inf
    assert (worst, row, count) == (math.inf, "ROW_1", 2)
    assert any("inverter_1 (wo_inv_1) nmos um inf (no substrate tie" in line for line in past)
    assert any("inverter_1 (wo_inv_1) pmos um inf (no NWell tie" in line for line in past)


@pytest.mark.parametrize("name, says", [
    ("absent.def", "cannot read"),
    ("garbled.def", "garbled.def:8: cannot read ROW"),
    ("unknown_cell.def", "no MACRO wo_nand9_1 in the LEF files"),
    ("off_row.def", "COMPONENT inverter_far (wo_inv_1) at (4000 1000) lies in no ROW"),
    ("past_end.def", "COMPONENT inverter_top (wo_inv_1) at (6480 3360) lies in no ROW"),
    ("unplaced.def", "COMPONENT inverter_far (wo_inv_1) is not PLACED or FIXED"),
    ("taps_only.def", "nothing to measure"),
])
def test_cannot_run(name, says):
    proc = run(name)
    assert proc.returncode == 2
    assert says in proc.stderr
    assert proc.stdout == ""


def test_empty_and_cut_def_fail(tmp_path):
    (tmp_path / "empty.def").write_text("")
    lines = open(os.path.join(CASES, "two_rows_a.def")).read().splitlines(True)
    (tmp_path / "cut.def").write_text("".join(lines[:12]))
    for name in ("empty.def", "cut.def"):
        proc = run(str(tmp_path / name))
        assert proc.returncode == 2
        assert "has no END DESIGN" in proc.stderr


def test_missing_gds_fails(tmp_path):
    for cell in CELLS:
        if cell != "wo_inv_1":
            shutil.copy(os.path.join(ROOT, "build", "gds", cell + ".gds"), tmp_path)
    proc = run("two_rows_a.def", "--gds", str(tmp_path))
    assert proc.returncode == 2
    assert "cell wo_inv_1 has no GDS" in proc.stderr


def test_missing_lef_fails():
    proc = run("two_rows_a.def", "--lef", os.path.join(CASES, "absent.lef"))
    assert proc.returncode == 2
    assert "cannot read" in proc.stderr and "absent.lef" in proc.stderr


def mag_extent(cell, layers):
    """(x1, y1, x2, y2) in 5 nm units of the rects on layers in cells/CELL/CELL.mag."""
    boxes, layer = [], None
    for line in open(os.path.join(ROOT, "cells", cell, cell + ".mag")):
        section = re.match(r"<< (\S+) >>", line)
        if section:
            layer = section.group(1)
        elif line.startswith("rect ") and layer in layers:
            boxes.append([int(v) for v in line.split()[1:5]])
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def test_hand_calculation():
    # Read the Activ extents (5 nm units)
    nmos = mag_extent("wo_inv_1", ("ndiff", "nmos"))
    tie = mag_extent("wo_tap", ("psubdiff",))
    assert nmos == (104, 138, 266, 266)
    assert tie == (66, 46, 126, 184)
    inverter_width, tap_width, height, grid = 288, 192, 672, 0.005

    # Place them as orientations.def ROW_1 does; S turns a cell by 180 degrees
    text = open(os.path.join(CASES, "orientations.def")).read()
    assert "- tap_s wo_tap + FIXED ( 0 3360 ) S ;" in text
    assert "- inverter_s wo_inv_1 + PLACED ( 4000 3360 ) S ;" in text
    nmos_right = 4.000 + (inverter_width - 104) * grid        # 4.92
    nmos_bottom = 3.360 + (height - 266) * grid               # 5.39
    tie_right = 0.000 + (tap_width - 66) * grid               # 0.63
    tie_bottom = 3.360 + (height - 184) * grid                # 5.80

    # Measure from the NMOS corner farthest from the tie
    expected = math.hypot(nmos_right - tie_right, tie_bottom - nmos_bottom)  # 4.3096
    rows, _, _, _, _ = report(run("orientations.def"))
    assert rows["ROW_1"][1:] == ("inverter_s", "wo_inv_1", "nmos")
    # Allow the rounding of the script's 3 decimals
    assert abs(rows["ROW_1"][0] - expected) <= 0.0005 + 1e-9


def test_placed_block_within_limit(tmp_path):
    assert shutil.which("openroad"), "openroad is not on PATH"
    tree = copy_tree(tmp_path)
    env = dict(os.environ, WOVIX_NETLIST=NETLIST, WOVIX_TOP="parity40",
               WOVIX_RUN=str(tmp_path / "run"))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    flow = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", "-threads", "1",
                           str(tree / "block" / "flow.tcl")], capture_output=True, text=True,
                          env=env, timeout=300)
    assert flow.returncode == 0, flow.stdout[-3000:] + flow.stderr
    proc = run(str(tmp_path / "run" / "parity40.def"))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    rows, worst, _, count, _ = report(proc)
    # Rows rounded up to whole core offsets may stay empty
    assert len(rows) == 12 and sum(1 for value in rows.values() if value) >= 9
    assert worst < 10 and count == 0
