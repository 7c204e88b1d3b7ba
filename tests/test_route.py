"""Block routing tests"""
import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "tests", "cases", "place", "parity40.v")
RAIL_LANDINGS = os.path.join(ROOT, "tests", "cases", "lef", "wovix_rail_landings.lef")


def copy_tree(tmp_path, lef=None, iterations=None):
    """A copy of the flow, template and LEFs, with another library LEF or iteration count."""
    for folder in ("block", "template", "lef"):
        (tmp_path / folder).mkdir()
    for name in ("flow.tcl", "route.tcl"):
        shutil.copy(os.path.join(ROOT, "block", name), tmp_path / "block")
    shutil.copy(os.path.join(ROOT, "template", "wovix_template.json"), tmp_path / "template")
    shutil.copy(os.path.join(ROOT, "lef", "wovix_site.lef"), tmp_path / "lef")
    shutil.copy(lef or os.path.join(ROOT, "lef", "wovix.lef"), tmp_path / "lef" / "wovix.lef")
    if iterations is not None:
        route = tmp_path / "block" / "route.tcl"
        text = route.read_text()
        assert text.count("set iterations 64\n") == 1
        route.write_text(text.replace("set iterations 64\n", f"set iterations {iterations}\n"))
    return tmp_path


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
    assert openroad(tree, "flow.tcl", run).returncode == 0
    proc = openroad(tree, "route.tcl", run)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr
    assert (run / "parity40_routed.def").is_file()
    assert "violation type" not in (run / "parity40.drc.rpt").read_text()


# Pins whose only landings sit next to a rail, as before design review DR-17's repair.
def test_pins_next_to_rails_fail(tmp_path):
    tree = copy_tree(tmp_path, lef=RAIL_LANDINGS, iterations=3)
    run = tmp_path / "run"
    assert openroad(tree, "flow.tcl", run).returncode == 0
    proc = openroad(tree, "route.tcl", run)
    assert proc.returncode != 0
    assert "routing violations" in proc.stdout + proc.stderr
    report = (run / "parity40.drc.rpt").read_text()
    kinds = [l.split(":", 1)[1].strip() for l in report.splitlines()
             if l.startswith("violation type:")]
    assert kinds and set(kinds) <= {"Metal Spacing", "Cut Spacing"}
    sources = [l for l in report.splitlines() if "srcs:" in l]
    assert all("net:VDD" in l or "net:VSS" in l for l in sources)
    assert not (run / "parity40_routed.def").exists()


def test_no_placement_fails(tmp_path):
    tree = copy_tree(tmp_path)
    proc = openroad(tree, "route.tcl", tmp_path / "empty")
    assert proc.returncode != 0
    assert "parity40.odb is missing" in proc.stdout + proc.stderr
