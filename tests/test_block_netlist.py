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


def test_every_pair_of_words_with_each_select(tmp_path):
    out = simulate(tmp_path, NETLIST)
    assert "wo_block_tb: 131072 words, 0 errors" in out, out


def planted(tmp_path, old, new):
    """The bench's output on a copy of the netlist with one connection changed."""
    with open(NETLIST) as f:
        text = f.read()
    assert text.count(old) == 1
    broken = tmp_path / "wo_block.v"
    broken.write_text(text.replace(old, new))
    return simulate(tmp_path, broken)


# A swapped tie (key bit 0 from LO) must show in the bench.
def test_wrong_key_bit_fails(tmp_path):
    out = planted(tmp_path, ".B(one[0]), .Y(key_eq[0])", ".B(zero[0]), .Y(key_eq[0])")
    assert "wo_block_tb: 131072 words, 131072 errors" in out, out


def adder_errors(carry_source):
    """Words on which the bench's adder check fails when bit k's CI is carry_source[k].

    carry_source[k] = j means bit k adds the carry into bit j (j = k when connected).
    Every word the bench tries, with its derived carry_in, as in wo_block_tb.v."""
    errors = 0
    for word in range(1 << 17):
        select, a, b = word >> 16, word >> 8 & 0xFF, word & 0xFF
        addend = b if select else b ^ 0x5A
        carry_in = select ^ bin(b).count("1") & 1
        carries, total = [carry_in], 0
        for k in range(8):
            x, y, z = a >> k & 1, addend >> k & 1, carries[carry_source[k]]
            total |= (x ^ y ^ z) << k
            carries.append(x & y | z & (x ^ y))
        total |= carries[8] << 8
        errors += total != a + addend + carry_in
    return errors


# A cut carry: bit 4 adds the carry into bit 3, so bit 3's carry out is lost.
def test_cut_carry_fails(tmp_path):
    assert adder_errors(list(range(8))) == 0
    expected = adder_errors([0, 1, 2, 3, 3, 5, 6, 7])
    assert 0 < expected < 131072
    out = planted(tmp_path, ".CI(carry[4])", ".CI(carry[3])")
    assert f"wo_block_tb: 131072 words, {expected} errors" in out, out


# A mux with its data pins swapped (bit 3, where c differs from b) must show in the bench.
def test_swapped_operand_select_fails(tmp_path):
    out = planted(tmp_path, ".A0(b[3]), .A1(c[3])", ".A0(c[3]), .A1(b[3])")
    assert "wo_block_tb: 131072 words, 131072 errors" in out, out
