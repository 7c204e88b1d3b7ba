"""Drawn cell tests"""
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRAWN = ["wo_mux2tg_1", "wo_fa14tg_1"]


def draw(cell, out, env=None):
    return subprocess.run([sys.executable, str(ROOT / "cells" / cell / "draw.py"), "-o", str(out)],
                          capture_output=True, text=True, timeout=180, env=env)


@pytest.mark.parametrize("cell", DRAWN)
def test_committed_layout_is_what_draw_writes(cell, tmp_path):
    out = tmp_path / f"{cell}.mag"
    proc = draw(cell, out)
    assert proc.returncode == 0, proc.stderr
    committed = ROOT / "cells" / cell / f"{cell}.mag"
    assert out.read_text() == committed.read_text(), f"{cell}.mag is stale: run cells/{cell}/draw.py"


# A kit that is not there must fail the drawing and write nothing.
def test_draw_without_kit_fails(tmp_path):
    out = tmp_path / "wo_mux2tg_1.mag"
    proc = draw("wo_mux2tg_1", out, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert proc.returncode == 1
    assert "no kit start-up file" in proc.stderr
    assert not out.exists()


def adder():
    sys.path.insert(0, str(ROOT / "cells" / "wo_fa14tg_1"))
    import draw as adder_draw
    return adder_draw


# Lengths per layer: long sides summed, gate poly over diffusion left out.
def test_lengths_of_a_case():
    shapes = [("poly", 0.0, 0.0, 1.0, 0.13, "P"), ("m1", 0.0, 0.0, 0.16, 2.0, "P"),
              ("m1", 0.0, 0.0, 5.0, 5.0, "PB"), ("ndiff", 0.2, -1.0, 0.4, 1.0, None)]
    assert adder().lengths(shapes, "P") == {"poly": 0.8, "m1": 2.0}
    assert adder().lengths(shapes, "PB") == {"m1": 5.0}


# The notes give the drawn lengths of P and PB.
def test_notes_give_the_drawn_lengths():
    notes = (ROOT / "cells" / "README.md").read_text()
    shapes, _ = adder().rectangles()
    for net in ("P", "PB"):
        found = adder().lengths(shapes, net)
        assert f"| {net} | {found['poly']:.3f} | {found['m1']:.3f} |" in notes, found
