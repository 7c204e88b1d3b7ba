"""Block routing tests"""
import os
import re
import shutil
import subprocess

from block_tree import copy_tree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "tests", "cases", "place", "parity40.v")
RAIL_LANDINGS = os.path.join(ROOT, "tests", "cases", "lef", "wovix_rail_landings.lef")
ADDER = os.path.join(ROOT, "tests", "cases", "block", "adder2.v")


def openroad(tree, script, run, netlist=NETLIST, top="parity40", **settings):
    assert shutil.which("openroad"), "openroad is not on PATH"
    env = dict(os.environ, WOVIX_NETLIST=str(netlist), WOVIX_TOP=top, WOVIX_RUN=str(run),
               **settings)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", "-threads", "2",
                           str(tree / "block" / script)], capture_output=True, text=True,
                          env=env, timeout=300)


def test_routes_clean(tmp_path):
    tree = copy_tree(tmp_path)
    run = tmp_path / "run"
    proc = openroad(tree, "flow.tcl", run)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr
    assert (run / "parity40.def").is_file()
    assert "violation type" not in (run / "parity40.drc.rpt").read_text()


# The routing stage alone reads the placed block from the run folder.
def test_stages_run_apart(tmp_path):
    tree = copy_tree(tmp_path)
    run = tmp_path / "run"
    assert openroad(tree, "place.tcl", run).returncode == 0
    assert not (run / "parity40.def").exists()
    proc = openroad(tree, "route.tcl", run)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr
    assert "wo_fill_1" in (run / "parity40.def").read_text()


# Pins whose only landings sit next to a rail, as before design review DR-17's repair.
def test_pins_next_to_rails_fail(tmp_path):
    tree = copy_tree(tmp_path, lef=RAIL_LANDINGS, iterations=3)
    run = tmp_path / "run"
    proc = openroad(tree, "flow.tcl", run)
    assert proc.returncode != 0
    assert "routing violations" in proc.stdout + proc.stderr
    report = (run / "parity40.drc.rpt").read_text()
    kinds = [l.split(":", 1)[1].strip() for l in report.splitlines()
             if l.startswith("violation type:")]
    assert kinds and set(kinds) <= {"Metal Spacing", "Cut Spacing"}
    sources = [l for l in report.splitlines() if "srcs:" in l]
    assert sources, "parity40.drc.rpt names no sources"
    assert all("net:VDD" in l or "net:VSS" in l for l in sources)
    assert not (run / "parity40.def").exists()


def test_no_placement_fails(tmp_path):
    tree = copy_tree(tmp_path)
    proc = openroad(tree, "route.tcl", tmp_path / "empty")
    assert proc.returncode != 0
    assert "parity40_placed.odb is missing" in proc.stdout + proc.stderr


def test_no_template_fails(tmp_path):
    tree = copy_tree(tmp_path)
    os.remove(tree / "template" / "wovix_template.json")
    proc = openroad(tree, "flow.tcl", tmp_path / "run")
    assert proc.returncode != 0
    assert "wovix_template.json is missing" in proc.stdout + proc.stderr
    assert not (tmp_path / "run" / "parity40.odb").exists()


def components(def_text):
    """Each placed component: name to (cell, x, y)."""
    return {name: (cell, int(x), int(y)) for name, cell, x, y in re.findall(
        r"^\s*- (\S+) (\S+) \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) \S+ ;$", def_text, re.M)}


# Each restoring cell sits in the row above (CO) or below (S) its adder, its input over
# the output (wo_fa14tg_1 CO at 2.16 um, S at 3.205 um; wo_inv_1 A at 0.72 um, to a site).
# At 20 % utilisation the die has rows enough for two such clusters clear of the straps.
def test_restoring_cells_by_adders(tmp_path):
    tree = copy_tree(tmp_path)
    run = tmp_path / "run"
    proc = openroad(tree, "flow.tcl", run, netlist=ADDER, top="adder2", WOVIX_UTILISATION="20")
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr
    assert "place: 2 unbuffered cells" in proc.stdout
    placed = components((run / "adder2.def").read_text())
    for bit in range(2):
        cell, x, y = placed[f"add_{bit}"]
        assert cell == "wo_fa14tg_1"
        assert placed[f"carry_restore_{bit}"] == ("wo_inv_1", x + 1440, y + 3360)
        assert placed[f"sum_restore_{bit}"] == ("wo_inv_1", x + 2400, y - 3360)


# An adder output with a second load fails the placement.
def test_shared_adder_output_fails(tmp_path):
    tree = copy_tree(tmp_path)
    with open(ADDER) as handle:
        text = handle.read()
    old = "wo_inv_1 carry_drive_1 (.A(cout_n[1]),"
    assert text.count(old) == 1
    netlist = tmp_path / "adder2.v"
    netlist.write_text(text.replace(old, "wo_inv_1 carry_drive_1 (.A(cout[1]),"))
    proc = openroad(tree, "flow.tcl", tmp_path / "run", netlist=netlist, top="adder2",
                    WOVIX_UTILISATION="20")
    assert proc.returncode != 0
    assert ("add_1/CO (net cout[1]) must drive one wo_inv_1 input and nothing else"
            in proc.stdout + proc.stderr)
