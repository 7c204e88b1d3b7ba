"""Placement tests"""
import os
import random
import re
import shutil
import subprocess
import sys

import pytest

from block_tree import copy_tree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "scripts", "check_placement.py")
FLOW = os.path.join(ROOT, "block", "flow.tcl")
CASES = os.path.join(ROOT, "tests", "cases", "place")
NETLIST = os.path.join(CASES, "parity40.v")


def run(path):
    path = path if os.path.isabs(path) else os.path.join(CASES, path)
    return subprocess.run([sys.executable, CHECK, path], capture_output=True, text=True,
                          timeout=30)


def test_good_passes():
    proc = run("good.def")
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    assert "3 rows, 4 cells, 5 wo_tap, 3 wo_fill_1" in proc.stdout


@pytest.mark.parametrize("name, says", [
    ("rows_all_n.def", "ROW ROW_0 and ROW ROW_1 are both N: rows must alternate N and FS"),
    ("rows_all_n.def", "no cell of the netlist sits in an FS row"),
    ("row_gap.def", "ROW ROW_2 at y 10080 is not on ROW ROW_1 (y 3360 + row height 3360)"),
    ("unplaced.def", "COMPONENT inverter_4 (wo_inv_1) is UNPLACED, not PLACED or FIXED"),
    ("unplaced.def", "COMPONENT inverter_5 (wo_inv_1) is not placed, not PLACED or FIXED"),
    ("hole.def", "ROW ROW_0: 1 site(s) empty, first at x 2880"),
    ("no_tap.def", "ROW ROW_1 holds no wo_tap"),
    ("wrong_orient.def", "COMPONENT xnor_1 (wo_xnor2tg_1) is N in ROW ROW_1 (FS)"),
    ("overlap.def", "ROW ROW_0: 1 site(s) overlapped, first at x 2400"),
    ("off_site.def", "COMPONENT inverter_2 (wo_inv_1) at x 1000 is off the sites of ROW ROW_2"),
])
def test_bad_placement_fails(name, says):
    proc = run(name)
    assert proc.returncode == 1
    assert says in proc.stderr
    assert proc.stdout == ""


@pytest.mark.parametrize("name, says", [
    ("truncated.def", "has no END DESIGN"),
    ("garbled.def", "garbled.def:9: cannot read ROW"),
    ("garbled_component.def", "COMPONENT inverter_0 has PLACED without a location"),
    ("absent.def", "cannot read"),
])
def test_garbled_or_missing_fails(name, says):
    proc = run(name)
    assert proc.returncode == 1
    assert says in proc.stderr


def test_missing_lef_fails():
    proc = subprocess.run([sys.executable, CHECK, "-l", os.path.join(CASES, "absent.lef"),
                           os.path.join(CASES, "good.def")], capture_output=True, text=True,
                          timeout=30)
    assert proc.returncode == 1
    assert "cannot read" in proc.stderr and "absent.lef" in proc.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.def"
    path.write_text("")
    proc = run(str(path))
    assert proc.returncode == 1
    assert "has no END DESIGN" in proc.stderr


# Parity netlist
def test_netlist_is_current(tmp_path):
    out = tmp_path / "parity40.v"
    subprocess.run([sys.executable, os.path.join(CASES, "gen_parity40.py"), "-o", str(out)],
                   check=True, timeout=30)
    with open(NETLIST) as f:
        assert out.read_text() == f.read(), "parity40.v is stale: run gen_parity40.py"


def test_netlist_is_parity():
    with open(NETLIST) as f:
        text = f.read()
    gates = re.findall(r"^\s*(wo_inv_1|wo_xnor2tg_1) (\S+) \((.*)\);$", text, flags=re.M)
    assert len(gates) == 80
    gates = [(cell, dict(re.findall(r"\.(\w+)\(([^)]+)\)", pins))) for cell, _, pins in gates]
    rng = random.Random(7)
    for _ in range(200):
        bits = [rng.randint(0, 1) for _ in range(40)]
        value = {f"in[{i}]": b for i, b in enumerate(bits)}
        # Evaluate in netlist order, which is topological
        for cell, pins in gates:
            if cell == "wo_inv_1":
                value[pins["Y"]] = 1 - value[pins["A"]]
            else:
                value[pins["Y"]] = 1 - (value[pins["A"]] ^ value[pins["B"]])
        assert value["parity"] == sum(bits) % 2


# Flow on the parity netlist
def flow(run_dir, script=FLOW, **env):
    assert shutil.which("openroad"), "openroad is not on PATH"
    full = dict(os.environ, WOVIX_NETLIST=NETLIST, WOVIX_TOP="parity40",
                WOVIX_RUN=str(run_dir))
    full.setdefault("PDK_ROOT", "/opt/pdk")
    full.update(env)
    return subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", "-threads", "2",
                           str(script)], capture_output=True, text=True, env=full, timeout=120)


def test_flow_places_parity40(tmp_path):
    first = flow(tmp_path / "first")
    assert first.returncode == 0, first.stdout[-3000:] + first.stderr
    def_file = tmp_path / "first" / "parity40.def"
    assert (tmp_path / "first" / "parity40.odb").is_file()
    proc = run(str(def_file))
    assert proc.returncode == 0, proc.stderr
    assert "80 cells" in proc.stdout
    # Check the die is a whole number of core offsets (3.36 um)
    die = re.search(r"^DIEAREA \( 0 0 \) \( (\d+) (\d+) \) ;$", def_file.read_text(), re.M)
    assert die and int(die.group(1)) % 3360 == 0 and int(die.group(2)) % 3360 == 0
    # Check the same run again gives the same DEF
    second = flow(tmp_path / "second")
    assert second.returncode == 0, second.stdout[-3000:] + second.stderr
    assert (tmp_path / "second" / "parity40.def").read_text() == def_file.read_text()


@pytest.mark.parametrize("env, says", [
    ({"WOVIX_TOP": ""}, "WOVIX_TOP is not set"),
    ({"WOVIX_NETLIST": os.path.join(CASES, "absent.v")}, "absent.v"),
    ({"WOVIX_TOP": "parity64"}, "parity64 is not a verilog module"),
    ({"PDK_ROOT": "/tmp/nokit"}, "sg13g2_tech.lef does not exist"),
])
def test_flow_fails(tmp_path, env, says):
    proc = flow(tmp_path / "run", **env)
    assert proc.returncode != 0
    assert says in proc.stdout + proc.stderr
    assert not (tmp_path / "run" / "parity40.def").exists()


# A library whose cells say only SYMMETRY Y fits no FS row (design review DR-17).
def test_flow_fails_with_cells_that_cannot_flip(tmp_path):
    tree = copy_tree(tmp_path)
    lef = tree / "lef" / "wovix.lef"
    text = lef.read_text()
    # Flip every MACRO of the library.
    assert text.count("SYMMETRY X Y ;") == text.count("\nMACRO ") > 0
    lef.write_text(text.replace("SYMMETRY X Y ;", "SYMMETRY Y ;"))
    proc = flow(tmp_path / "run", script=tree / "block" / "flow.tcl")
    assert proc.returncode != 0
    assert "DPL-0036" in proc.stdout + proc.stderr
    assert not (tmp_path / "run" / "parity40.def").exists()
