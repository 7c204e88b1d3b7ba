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
