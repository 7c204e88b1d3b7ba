"""Block flow tree for tests"""
import os
import shutil

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def copy_tree(tmp_path, lef=None, iterations=None):
    """A copy of the flow, template and LEFs, with another library LEF or iteration count."""
    for folder in ("block", "template", "lef", os.path.join("scripts", "magic")):
        os.makedirs(tmp_path / folder)
    for name in ("common.tcl", "place.tcl", "route.tcl", "flow.tcl"):
        shutil.copy(os.path.join(ROOT, "block", name), tmp_path / "block")
    shutil.copy(os.path.join(ROOT, "scripts", "magic", "wovix_template.tcl"),
                tmp_path / "scripts" / "magic")
    shutil.copy(os.path.join(ROOT, "template", "wovix_template.json"), tmp_path / "template")
    shutil.copy(os.path.join(ROOT, "lef", "wovix_site.lef"), tmp_path / "lef")
    shutil.copy(lef or os.path.join(ROOT, "lef", "wovix.lef"), tmp_path / "lef" / "wovix.lef")
    if iterations is not None:
        route = tmp_path / "block" / "route.tcl"
        text = route.read_text()
        assert text.count("set iterations 64\n") == 1
        route.write_text(text.replace("set iterations 64\n", f"set iterations {iterations}\n"))
    return tmp_path
