"""Block stream tests"""
import json
import os
import shutil
import subprocess
from collections import Counter

import pytest

from workspace import shared_build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STREAM = os.path.join(ROOT, "block", "stream.py")
CASES = os.path.join(ROOT, "tests", "cases", "stream")
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
CELLS = ("wo_inv_1", "wo_tap", "wo_fill_1")
SIZES = {"wo_inv_1": (1440, 3360), "wo_tap": (960, 3360), "wo_fill_1": (480, 3360)}

# Summary of a GDS as JSON: top cells, the top's instances (with their prBoundary,
# or their whole box) and texts, every cell's shapes and texts by layer.
SUMMARY = r"""
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
boundary = layout.find_layer(189, 4)
def outline(inst):
    box = inst.cell.bbox_per_layer(boundary) if boundary is not None else db.Box()
    box = (inst.cell.bbox() if box.empty() else box).transformed(inst.trans)
    return [box.left, box.bottom, box.right, box.top]
def shapes(cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        items = sorted(f"text {s.text}" if s.is_text() else str(s.polygon)
                       for s in cell.shapes(index).each())
        if items:
            found[f"{info.layer}/{info.datatype}"] = items
    return found
summary = {
    "tops": sorted(c.name for c in layout.top_cells()),
    "instances": [[i.cell.name, str(i.trans), outline(i)] for i in top.each_inst()],
    "texts": sorted([layout.get_info(index).layer, layout.get_info(index).datatype,
                     s.text_string, s.text.x, s.text.y]
                    for index in layout.layer_indexes()
                    for s in top.shapes(index).each() if s.is_text()),
    "cells": {c.name: shapes(c) for c in layout.each_cell()},
}
print(json.dumps(summary))
"""


@pytest.fixture(scope="session")
def cell_gds():
    """The cells' GDS, built by Magic."""
    targets = [f"build/gds/{name}.gds" for name in CELLS]
    with shared_build("gds"):
        proc = subprocess.run(["make", "-C", ROOT] + targets, capture_output=True, text=True,
                              timeout=600)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr
    return {name: os.path.join(ROOT, target) for name, target in zip(CELLS, targets)}


@pytest.fixture
def gds_dir(tmp_path, cell_gds):
    """A folder with the GDS of wo_inv_1, wo_tap and wo_fill_1 only."""
    folder = tmp_path / "gds"
    folder.mkdir()
    for path in cell_gds.values():
        shutil.copy(path, folder)
    return folder


def stream(case, out, gds_dir):
    path = case if os.path.isabs(case) else os.path.join(CASES, case)
    return subprocess.run([PYTHON, STREAM, "--def", path, "--out", str(out),
                           "--gds-dir", str(gds_dir)], capture_output=True, text=True,
                          timeout=120)


def summary(path):
    proc = subprocess.run([PYTHON, "-c", SUMMARY, str(path)], capture_output=True, text=True,
                          timeout=60)
    assert proc.returncode == 0, proc.stderr
    return json.loads(proc.stdout)


@pytest.fixture
def good(tmp_path, gds_dir):
    out = tmp_path / "good.gds"
    proc = stream("good.def", out, gds_dir)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert proc.stderr == ""
    assert proc.stdout.strip() == (f"stream: {out}: top stream_case, 6 instances of "
                                   "wo_fill_1, wo_inv_1, wo_tap")
    return summary(out)


def test_top_cell_and_instances(good):
    assert good["tops"] == ["stream_case"]
    cells = Counter(name for name, _, _ in good["instances"] if name in SIZES)
    assert cells == {"wo_inv_1": 2, "wo_tap": 2, "wo_fill_1": 2}


def test_instances_where_the_def_places_them(good):
    placed = {(name, tuple(box)) for name, _, box in good["instances"] if name in SIZES}
    expected = {("wo_tap", 0, 0, "N"), ("wo_inv_1", 960, 0, "N"), ("wo_fill_1", 2400, 0, "N"),
                ("wo_fill_1", 2880, 0, "N"), ("wo_tap", 0, 3360, "FS"),
                ("wo_inv_1", 960, 3360, "FS")}
    assert placed == {(name, (x, y, x + SIZES[name][0], y + SIZES[name][1]))
                      for name, x, y, _ in expected}
    # Check the flip of the FS row
    flips = Counter((name, trans) for name, trans, box in good["instances"]
                    if name in SIZES and box[1] == 3360)
    assert flips == {("wo_tap", "m0 0,6720"): 1, ("wo_inv_1", "m0 960,6720"): 1}


def test_cells_are_their_gds_not_their_lef(good, cell_gds):
    for name, path in cell_gds.items():
        assert good["cells"][name] == summary(path)["cells"][name], name
    # Activ under the inverter; no LEF obstruction or LEF-only pin layer
    assert good["cells"]["wo_inv_1"]["1/0"]
    assert all("8/4" not in shapes for shapes in good["cells"].values())


def test_routed_net(good):
    top = good["cells"]["stream_case"]
    assert top["10/0"] == sorted(["(1580,4940;1580,5140;2260,5140;2260,4940)",
                                  "(2060,1580;2060,5140;2260,5140;2260,1580)",
                                  "(1100,0;1100,720;1300,720;1300,0)"])
    vias = sorted(((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
                  for name, _, box in good["instances"] if name.startswith("VIA_"))
    assert vias == [(1680, 5040), (2160, 1680)]
    via_cells = {name for name, _, _ in good["instances"] if name.startswith("VIA_")}
    assert all(set(good["cells"][v]) == {"8/0", "19/0", "10/0"} for v in via_cells)


def test_pin_labels(good):
    assert good["texts"] == [[10, 25, "in", 1200, 360], [30, 25, "out", 3000, 5460]]
    top = good["cells"]["stream_case"]
    assert top["10/2"] == ["(1100,0;1100,720;1300,720;1300,0)"]
    assert top["30/2"] == ["(2640,5360;2640,5560;3360,5560;3360,5360)"]


@pytest.mark.parametrize("case, says", [
    ("missing.def", "missing.def is missing"),
    ("garbled.def", "cannot read"),
    ("truncated.def", "has no END DESIGN"),
    ("no_design.def", "has no DESIGN statement"),
    ("unknown_cell.def", "component tap_0 is of wo_nocell, which no LEF defines"),
    ("no_gds.def", "cell wo_xnor2tg_1 has no GDS"),
    ("unplaced.def", "6 components but 5 placed instances"),
    ("empty.def", "the stream has no drawn shapes"),
    ("unmapped_layer.def", "No mapping for layer 'GatPoly'"),
])
def test_bad_input_fails(tmp_path, gds_dir, case, says):
    out = tmp_path / "out.gds"
    out.write_text("stale")
    proc = stream(case, out, gds_dir)
    assert proc.returncode == 1
    assert proc.stdout == ""
    lines = proc.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("stream: ") and says in lines[0], lines
    assert not out.exists()


def test_cell_gds_of_another_name_fails(tmp_path, gds_dir):
    shutil.copy(gds_dir / "wo_tap.gds", gds_dir / "wo_fill_1.gds")
    proc = stream("good.def", tmp_path / "out.gds", gds_dir)
    assert proc.returncode == 1
    assert "wo_fill_1.gds has top cell(s) wo_tap, not wo_fill_1" in proc.stderr
    assert not (tmp_path / "out.gds").exists()


# Rewrite wo_fill_1.gds with another database unit, or with a second top cell.
REWRITE = r"""
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
if sys.argv[2] == "dbu":
    layout.dbu = 0.0005
else:
    layout.create_cell("stray")
layout.write(sys.argv[1])
"""


@pytest.mark.parametrize("fault, says", [
    ("dbu", "wo_fill_1.gds has database unit 0.0005, not 0.001"),
    ("top", "wo_fill_1.gds has top cell(s) stray, wo_fill_1, not wo_fill_1"),
])
def test_odd_cell_gds_fails(tmp_path, gds_dir, fault, says):
    proc = subprocess.run([PYTHON, "-c", REWRITE, str(gds_dir / "wo_fill_1.gds"), fault],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    proc = stream("good.def", tmp_path / "out.gds", gds_dir)
    assert proc.returncode == 1
    assert says in proc.stderr, proc.stderr
    assert not (tmp_path / "out.gds").exists()
