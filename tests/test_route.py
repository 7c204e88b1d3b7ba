"""Block routing tests"""
import os
import shutil
import subprocess

from block_tree import copy_tree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "tests", "cases", "place", "parity40.v")
RAIL_LANDINGS = os.path.join(ROOT, "tests", "cases", "lef", "wovix_rail_landings.lef")


def openroad(tree, script, run):
    assert shutil.which("openroad"), "openroad is not on PATH"
    env = dict(os.environ, WOVIX_NETLIST=NETLIST, WOVIX_TOP="parity40", WOVIX_RUN=str(run))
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
