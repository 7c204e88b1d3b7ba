"""wo_mux2tg_1 drawing tests"""
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRAW = ROOT / "cells" / "wo_mux2tg_1" / "draw.py"
MAG = ROOT / "cells" / "wo_mux2tg_1" / "wo_mux2tg_1.mag"


def test_committed_layout_is_what_draw_writes(tmp_path):
    out = tmp_path / "wo_mux2tg_1.mag"
    proc = subprocess.run([sys.executable, str(DRAW), "-o", str(out)], capture_output=True, text=True,
                          timeout=180)
    assert proc.returncode == 0, proc.stderr
    assert out.read_text() == MAG.read_text(), "wo_mux2tg_1.mag is stale: run cells/wo_mux2tg_1/draw.py"


# A kit that is not there must fail the drawing and write nothing.
def test_draw_without_kit_fails(tmp_path):
    out = tmp_path / "wo_mux2tg_1.mag"
    proc = subprocess.run([sys.executable, str(DRAW), "-o", str(out)], capture_output=True, text=True,
                          timeout=180, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert proc.returncode == 1
    assert "no kit start-up file" in proc.stderr
    assert not out.exists()
