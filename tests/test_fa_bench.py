"""Adder bench simulation tests"""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import fa_states  # noqa: E402
from char import ngspice  # noqa: E402
from workspace import shared_build  # noqa: E402

CONFIG = "signoff/wovix.toml"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
WIRE_PF = tomllib.loads((ROOT / "char/cells.toml").read_text())["unbuffered"]["wo_fa14tg_1"]["wire_pf"]
FIGURE = re.compile(r"^fa_states (\S+): (.*)$", re.M)
# Surface potential 2 phi_F = 0.6 V ("Full Adders in Transmission-Gate and Pass-Transistor
# Logic", section 2.3, gives phi_F of about 0.3 V).
SURFACE = 0.6
# Threshold by constant current: 100 nA x W/L, at the XOR pass device's size (MNX1, MNX2).
PASS_W, PASS_L = 0.64, 0.13


def corner(name):
    data = tomllib.loads((ROOT / "signoff/wovix.limits.toml").read_text())
    found = [c for c in data["corner"] if c["name"] == name]
    assert len(found) == 1, f"signoff/wovix.limits.toml: {len(found)} corners named {name}"
    return {"name": name, "process": found[0]["process"], "vdd": float(found[0]["vdd"]),
            "temp": float(found[0]["temp"])}


def simulate(root, name, out):
    """signoff sim of fa_states at one corner in root, logs in out: its figures and the run folder."""
    proc = subprocess.run(["signoff", "sim", CONFIG, "fa_states", "--corner", name, "--out", str(out)],
                          cwd=root, capture_output=True, text=True, timeout=600)
    # A missed row makes the exit status 1, so the figures line is what tells a run from a failure.
    found = {c: text for c, text in FIGURE.findall(proc.stdout)}
    assert name in found and "=" in found[name], f"signoff sim failed:\n{proc.stdout}{proc.stderr}"
    figures = {k: float(v) for k, v in (pair.split("=") for pair in found[name].split(", "))}
    return figures, pathlib.Path(out) / "spec/fa_states" / name


def reads(folder, vdd, state):
    """Each column's level 1 ns after every input edge into state, as the bench reads them."""
    time, columns = fa_states.read(folder / "fa_states.txt")
    walk = fa_states.events(time, columns, vdd)
    return [(fa_states.describe(e), {k: fa_states.at(time, v, e[0] + fa_states.READ_AFTER)
                                     for k, v in columns.items()})
            for e in walk if e[2] == state]


# A delay of the bench beside ngspice's own .meas on a deck of its own.

def extracted(cells, folder):
    """Copies of the cells' netlists in build/extracted, taken while no other worker writes them."""
    folder.mkdir(parents=True, exist_ok=True)
    with shared_build("extracted"):
        for cell in cells:
            shutil.copy(ROOT / "build/extracted" / f"{cell}.spice", folder)
    return folder


def meas_deck(point, netlists):
    cells = "\n".join(f".include {netlists / cell}.spice" for cell in ("wo_mux2tg_1", "wo_inv_1", "wo_fa14tg_1"))
    half = point["vdd"] / 2
    lines = ["* CI to CO, second simulation", *ngspice.model_lines(point), cells,
             f".param vdd={point['vdd']}", "VDD vdd 0 {vdd}",
             # Hold A = 1, B = 0, then A = 0, B = 1 from 10 ns: P = 1 throughout but for the swap.
             "VA a_in 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)", "VB b_in 0 pwl(0 0 10n 0 10.05n {vdd})",
             "VCI ci_in 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 5n 0 5.05n {vdd} 13n {vdd} 13.05n 0 16n 0 16.05n {vdd})",
             "XDA a_in 0 0 a vdd 0 wo_mux2tg_1", "XDB b_in 0 0 b vdd 0 wo_mux2tg_1",
             "XDCI ci_in ci vdd 0 wo_inv_1", "XFA a b ci s co vdd 0 wo_fa14tg_1",
             "XLS s s_out vdd 0 wo_inv_1", "XLCO co co_out vdd 0 wo_inv_1",
             f"CWS s 0 {WIRE_PF}p", f"CWCO co 0 {WIRE_PF}p", ".tran 5p 19n 0 5p"]
    for name, edge, start in (("rise_a1b0", "rise", 1), ("fall_a1b0", "fall", 4),
                              ("rise_a0b1", "rise", 12), ("fall_a0b1", "fall", 15)):
        lines.append(f".meas tran {name} trig v(ci) val={half} td={start}n {edge}=1 "
                     f"targ v(co) val={half} td={start}n {edge}=1")
    return "\n".join(lines + [".end", ""])


def test_cin_cout_against_meas(tmp_path):
    point = corner("typ_1p20V_25C")
    figures, folder = simulate(ROOT, point["name"], tmp_path / "sim")
    netlists = extracted(("wo_mux2tg_1", "wo_inv_1", "wo_fa14tg_1"), tmp_path / "extracted")
    text = ngspice.run(tmp_path / "meas", meas_deck(point, netlists), [])
    measured = {m.group(1): float(m.group(2)) * 1e12
                for m in re.finditer(r"^(\w+_a\d+b\d+)\s*=\s*([-+0-9.e]+)", text, re.M)}
    assert len(measured) == 4, text[-2000:]
    slowest = max(measured, key=measured.get)
    assert figures["cin_cout_ps"] == pytest.approx(measured[slowest], rel=0.03)
    # The bench names the same edge and state as the slowest.
    line = [x for x in (folder / "post.log").read_text().splitlines() if x.startswith("slowest CI to CO")]
    edge, a, b = re.search(r"CI (rose|fell) at .* into A(\d) B(\d)", line[0]).groups()
    assert slowest == f"{'rise' if edge == 'rose' else 'fall'}_a{a}b{b}", (line, measured)


# The keeper-removed copy (tests/faults/fa_keeper_removed.patch) against a hand estimate.

def threshold(point, folder, body):
    """Constant-current threshold of the pass NMOS with its source body-biased by body volts."""
    deck = "\n".join(["* threshold", *ngspice.model_lines(point), f"VD d 0 {point['vdd']}", "VG g 0 0",
                      f"VB b 0 {-body}", f"XM d g 0 b sg13_lv_nmos w={PASS_W}u l={PASS_L}u ng=1 m=1",
                      ".control", "dc VG 0 1.2 0.001", "let id = -i(VD)", "wrdata id.txt id",
                      ".endc", ".end", ""])
    ngspice.run(folder, deck, ["id.txt"])
    gate, (current,) = ngspice.read_columns(pathlib.Path(folder) / "id.txt", 1)
    level = 100e-9 * PASS_W / PASS_L
    k = int(np.argmax(current > level))
    assert 0 < k, "the pass NMOS never reaches the threshold current"
    return gate[k - 1] + (level - current[k - 1]) * (gate[k] - gate[k - 1]) / (current[k] - current[k - 1])


def pass_level(point, folder):
    """VDD less the NMOS threshold with body effect: a 1 passed by an NMOS, by hand."""
    vt0 = threshold(point, folder / "vt0", 0.0)
    gamma = (threshold(point, folder / "vt1", 0.6) - vt0) / (math.sqrt(SURFACE + 0.6) - math.sqrt(SURFACE))
    level = point["vdd"] - vt0
    # Solve V = VDD - Vt0 - gamma (sqrt(2 phi_F + V) - sqrt(2 phi_F)) by iteration.
    for _ in range(40):
        level = point["vdd"] - vt0 - gamma * (math.sqrt(SURFACE + level) - math.sqrt(SURFACE))
    return level


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    """A copy of the project with the keeper MNK removed, its layout drawn and extracted."""
    copy = tmp_path_factory.mktemp("keeper_removed") / "project"
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.split()
    for name in listed:
        if (ROOT / name).is_file() and not name.startswith("build/"):
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    with open(ROOT / "tests/faults/fa_keeper_removed.patch") as patch:
        subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=patch, check=True)
    subprocess.run([sys.executable, "cells/wo_fa14tg_1/draw.py"], cwd=copy, check=True, timeout=180)
    # Probe P and PB beside the bench's own columns.
    deck = copy / "benches/fa_states.sp"
    deck.write_text(deck.read_text().replace("v(s) v(co)\n", "v(s) v(co) v(xfa.p) v(xfa.pb)\n"))
    proc = subprocess.run(["signoff", "extract", CONFIG, "wo_fa14tg_1"], cwd=copy, capture_output=True,
                          text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return copy


def test_keeper_removed_copy_has_13_devices(faulted):
    proc = subprocess.run([sys.executable, "benches/fa_count.py", "build/extracted/wo_fa14tg_1.spice"],
                          cwd=faulted, capture_output=True, text=True)
    assert proc.stdout.strip() == "devices = 13", proc.stderr


@pytest.mark.parametrize("name", CORNERS)
def test_keeper_removed_copy_settles_low(faulted, name, tmp_path):
    point = corner(name)
    figures, folder = simulate(faulted, name, tmp_path / "sim")
    assert figures["settle_mv"] > 50
    # Entering A = B = 1 with P = 1, P floats high; PB sits at an NMOS-passed 1 and S follows it.
    estimate = pass_level(point, tmp_path)
    entries = [levels for what, levels in reads(folder, point["vdd"], (1, 1, 1)) if "CI" not in what.split()[0]]
    assert len(entries) == 2
    for levels in entries:
        pb, s = levels["v(xfa.pb)"], levels["v(s)"]
        assert point["vdd"] - pb == pytest.approx(point["vdd"] - estimate, rel=0.15), (pb, estimate)
        # S charges from PB through MNI, so it trails PB: its distance lies at or above the estimate.
        assert s <= pb + 0.01
        assert point["vdd"] - estimate <= point["vdd"] - s <= 1.4 * (point["vdd"] - estimate)
