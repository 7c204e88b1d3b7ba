"""Block netlist tests"""
import glob
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "block", "wo_block.v")
GENERATOR = os.path.join(ROOT, "block", "gen_block.py")
BENCH = os.path.join(ROOT, "tests", "cases", "block", "wo_block_tb.v")
MODELS = sorted(glob.glob(os.path.join(ROOT, "cells", "*", "*.v")))


def simulate(tmp_path, netlist):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    binary = tmp_path / "bench"
    subprocess.run(["iverilog", "-o", str(binary), BENCH, str(netlist)] + MODELS,
                   check=True, capture_output=True, text=True, timeout=60)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                          timeout=120).stdout


def test_netlist_is_current(tmp_path):
    out = tmp_path / "wo_block.v"
    subprocess.run([sys.executable, GENERATOR, "-o", str(out)], check=True, timeout=30)
    with open(NETLIST) as f:
        assert out.read_text() == f.read(), "wo_block.v is stale: run block/gen_block.py"


def test_every_pair_of_words(tmp_path):
    out = simulate(tmp_path, NETLIST)
    assert "wo_block_tb: 65536 pairs, 0 errors" in out, out


# A swapped tie (key bit 0 from LO) must show in the bench.
def test_wrong_key_bit_fails(tmp_path):
    with open(NETLIST) as f:
        text = f.read()
    old = ".B(one[0]), .Y(key_eq[0])"
    assert text.count(old) == 1
    broken = tmp_path / "wo_block.v"
    broken.write_text(text.replace(old, ".B(zero[0]), .Y(key_eq[0])"))
    out = simulate(tmp_path, broken)
    assert "wo_block_tb: 65536 pairs, 65536 errors" in out, out
