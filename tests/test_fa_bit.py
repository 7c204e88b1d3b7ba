"""Adder bit comparison tests"""
import itertools
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/fa_bit"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import fa_bit  # noqa: E402
from char import libread  # noqa: E402
from workspace import shared_build  # noqa: E402

VDD = 1.2
STEP = 5e-12
EDGE = 20e-12
DELAY = 100e-12
END = 49e-9
# An output edge that stops short of its rail creeps the rest of the way over this time.
CREEP = 1.78e-9
# The walk of benches/fa_bit_walk.sp, as its first lines list it.
WALK = [tuple(int(c) for c in word) for word in
        "000 100 000 010 110 010 000 001 101 001 011 111 101 111 110 100 101 100 110 111 011 010 011 001 000".split()]
CURRENTS = {"i(vdrv_o)": -2e-6, "i(vbit_o)": -1e-6, "i(vdrv_k)": -3e-6, "i(vbit_k)": -4e-6}
# Leakage tolerances of the second check: ours against our Liberty, the kit's bit against the kit's.
OURS_TOLERANCE = 0.01
KIT_TOLERANCE = 0.15


def adder(state):
    a, b, ci = state
    return a ^ b ^ ci, (a & b) | (ci & (a ^ b))


def write_walk(path, delay=None, stuck=(), short=None):
    """The walk as wrdata, an input edge every 2 ns from 1 ns, both bits' outputs following.

    delay maps (bit, event, "s" or "co") to the output's 50 % delay; stuck lists such keys whose
    output does not move; short maps such keys to the volts by which the output's edge stops
    short of its rail, from where it creeps to the rail over CREEP.
    """
    delay = delay or {}
    short = short or {}
    time = np.arange(0.0, END + STEP / 2, STEP)
    points = {}
    for bit in fa_bit.BITS:
        net = fa_bit.NETS[bit]
        flip = fa_bit.INVERTED[bit]
        levels = {"a": WALK[0][0], "b": WALK[0][1], "ci": WALK[0][2], "s": adder(WALK[0])[0] ^ flip,
                  "co": adder(WALK[0])[1] ^ flip}
        wave = {name: [(0.0, VDD * level)] for name, level in levels.items()}
        for k, (old, new) in enumerate(zip(WALK, WALK[1:])):
            start = 1e-9 + 2e-9 * k
            pin = ("a", "b", "ci")[[o != n for o, n in zip(old, new)].index(True)]
            wave[pin] += [(start, wave[pin][-1][1]), (start + EDGE, VDD * new[("a", "b", "ci").index(pin)])]
            for output, level in zip(("s", "co"), adder(new)):
                level ^= flip
                if VDD * level != wave[output][-1][1] and (bit, k, output) not in stuck:
                    middle = start + EDGE / 2 + delay.get((bit, k, output), DELAY)
                    gap = short.get((bit, k, output), 0.0)
                    near = VDD * level - gap if level else gap
                    wave[output] += [(middle - EDGE / 2, wave[output][-1][1]), (middle + EDGE / 2, near)]
                    if gap:
                        wave[output].append((middle + EDGE / 2 + CREEP, VDD * level))
        for name, pairs in wave.items():
            points[net[f"v({name})"]] = np.interp(time, *zip(*pairs))
    for name, value in CURRENTS.items():
        points[name] = np.full(len(time), value)
    with open(path, "w") as f:
        f.write(" time            " + "".join(f"{n:<16}" for n in fa_bit.WALK_COLUMNS) + "\n")
        for k, t in enumerate(time):
            f.write(" ".join(f"{v: .8e}" for v in [t] + [points[n][k] for n in fa_bit.WALK_COLUMNS]) + "\n")
    return path


def figures(path):
    time, columns = fa_bit.read_walk(path)
    return {bit: fa_bit.walk_figures(time, columns, VDD, bit) for bit in fa_bit.BITS}


def events_where(test):
    """Indices of the walk's events (old, new, input index) that pass test."""
    return [k for k, (old, new) in enumerate(zip(WALK, WALK[1:]))
            if test(old, new, [o != n for o, n in zip(old, new)].index(True))]


A_EDGES = events_where(lambda old, new, k: k == 0)
CIN_COUT = events_where(lambda old, new, k: k == 2 and new[0] != new[1])


def test_deck_walk_is_fa_states():
    """The walk deck's sources and drivers are those of benches/fa_states.sp."""
    def sources(path):
        text = path.read_text().replace("\n+", " ")
        return [line for line in text.splitlines() if line.split()[:1] in (["VA"], ["VB"], ["VCI"])]
    ours = sources(ROOT / "benches/fa_bit_walk.sp")
    assert len(ours) == 3 and ours == sources(ROOT / "benches/fa_states.sp")


def test_walk_reads_each_figure(tmp_path):
    found = figures(write_walk(tmp_path / "walk.txt"))
    for bit in fa_bit.BITS:
        assert found[bit]["cin_cout_ps"][0] == pytest.approx(100.0, abs=0.01)
        assert found[bit]["a_s_ps"][0] == pytest.approx(100.0, abs=0.01)
    per_edge = {name: -VDD * value * END / 24 * 1e15 for name, value in CURRENTS.items()}
    assert found["ours"]["energy_bit_fj"] == pytest.approx(per_edge["i(vbit_o)"], rel=1e-9)
    assert found["ours"]["energy_bit_drivers_fj"] == pytest.approx(per_edge["i(vbit_o)"] + per_edge["i(vdrv_o)"],
                                                                   rel=1e-9)
    assert found["kit"]["energy_bit_fj"] == pytest.approx(per_edge["i(vbit_k)"], rel=1e-9)
    assert found["kit"]["energy_bit_drivers_fj"] == pytest.approx(per_edge["i(vbit_k)"] + per_edge["i(vdrv_k)"],
                                                                  rel=1e-9)


@pytest.mark.parametrize("bit, figure, output, events", [
    ("ours", "a_s_ps", "s", A_EDGES[:2]), ("ours", "a_s_ps", "s", A_EDGES[1::-1]),
    ("kit", "cin_cout_ps", "co", CIN_COUT[:2]), ("kit", "cin_cout_ps", "co", CIN_COUT[1::-1]),
    ("ours", "cin_cout_ps", "co", CIN_COUT[-2:]), ("kit", "a_s_ps", "s", A_EDGES[-1:-3:-1])])
def test_worst_edge_either_order(tmp_path, bit, figure, output, events):
    """Of two slow edges, the slower is kept, whichever comes first; the other bit keeps its own."""
    slower, slow = events
    path = write_walk(tmp_path / "walk.txt", delay={(bit, slow, output): 300e-12, (bit, slower, output): 320e-12})
    found = figures(path)
    assert found[bit][figure][0] == pytest.approx(320.0, abs=0.01)
    assert found[bit][figure][1].endswith(" ".join(map(str, WALK[slower + 1])))
    other = "kit" if bit == "ours" else "ours"
    assert found[other][figure][0] == pytest.approx(100.0, abs=0.01)


# An edge 100 mV short of its rail 120 ps after the input's edge starts creeps to the rail over
# 1.78 ns; the read, 1 ns after the input's 50 % point, is 890 ps into the creep: 50 mV short.
# One 80 mV short is 40 mV short at its read.
@pytest.mark.parametrize("bit, output, events", [
    ("ours", "s", A_EDGES[:2]), ("ours", "s", A_EDGES[1::-1]),
    ("kit", "co", CIN_COUT[:2]), ("kit", "co", CIN_COUT[1::-1])])
def test_worst_level_off_its_rail_either_order(tmp_path, bit, output, events):
    """Of two levels short of their rails, one high and one low, the farther is kept."""
    farther, nearer = events
    path = write_walk(tmp_path / "walk.txt", short={(bit, farther, output): 0.1, (bit, nearer, output): 0.08})
    found = figures(path)
    millivolts, where = found[bit]["off_rail_mv"]
    assert millivolts == pytest.approx(50.0, abs=0.01)
    name = fa_bit.OUTPUT_NAMES[bit][f"v({output})"]
    assert where.startswith(f"{name} after ") and where.endswith(" ".join(map(str, WALK[farther + 1])))
    other = "kit" if bit == "ours" else "ours"
    assert found[other]["off_rail_mv"][0] == 0.0


@pytest.mark.parametrize("bit, output", [("ours", "s"), ("kit", "co")])
def test_output_that_does_not_move_fails(tmp_path, bit, output):
    event = A_EDGES[2] if output == "s" else CIN_COUT[0]
    path = write_walk(tmp_path / "walk.txt", stuck=[(bit, event, output)])
    with pytest.raises(fa_bit.BitError, match=bit):
        figures(path)


@pytest.mark.parametrize("name, says", [("walk_no_column.txt", "header"), ("walk_word.txt", "not a number"),
                                        ("walk_short_line.txt", "values for"), ("walk_few_rows.txt", "fewer than"),
                                        ("walk_time_back.txt", "does not rise"), ("absent.txt", "cannot read")])
def test_garbled_walk_file_fails(name, says):
    with pytest.raises(fa_bit.BitError, match=says):
        fa_bit.read_walk(CASES / name)


def test_least_rows_read(tmp_path):
    """walk_few_rows.txt and one more row make the least that is read."""
    lines = (CASES / "walk_few_rows.txt").read_text().splitlines()
    last = lines[-1].split()
    path = tmp_path / "walk.txt"
    path.write_text("\n".join(lines + [" ".join([f"{float(last[0]) + STEP:.8e}"] + last[1:])]) + "\n")
    time, _ = fa_bit.read_walk(path)
    assert len(time) == fa_bit.MIN_ROWS


def leak_values(path):
    return [float(v) for v in path.read_text().split()[1::2]]


def test_leakage_read_as_total_static_power():
    """Each bit's VDD and its sources at 1 deliver power; a source at 0 delivers none."""
    found = fa_bit.leak_powers(CASES / "leak_typ", VDD)
    for state in fa_bit.STATES:
        values = leak_values(CASES / f"leak_typ/leak_{fa_bit.state_name(state)}.txt")
        for n, bit in enumerate(fa_bit.BITS):
            currents = values[6 * n:6 * n + 4]
            hand = -VDD * currents[0] - sum(VDD * b * i for b, i in zip(state, currents[1:]))
            assert found[bit][state] == pytest.approx(hand * 1e12, rel=1e-9)


@pytest.mark.parametrize("change, says", [("drop", "no "), ("word", "not a number"), ("field", "fields"),
                                          ("level", "at ")])
def test_garbled_leakage_fails(tmp_path, change, says):
    shutil.copytree(CASES / "leak_typ", tmp_path / "leak")
    path = tmp_path / "leak/leak_101.txt"
    words = path.read_text().split()
    if change == "drop":
        path.unlink()
    elif change == "word":
        words[3] = "ten"
    elif change == "field":
        words = words[:-1]
    else:
        # Our SN (S = 0 in state 101) halfway between the rails.
        words[9] = "6.0e-01"
    if change != "drop":
        path.write_text(" ".join(words) + "\n")
    with pytest.raises(fa_bit.BitError, match=says):
        fa_bit.leak_powers(tmp_path / "leak", VDD)


@pytest.mark.parametrize("first, second", [(5.0, 6.0), (6.0, 5.0)])
def test_worst_and_mean_either_order(first, second):
    per_state = dict.fromkeys(fa_bit.STATES, 1.0)
    per_state[(0, 1, 0)], per_state[(1, 0, 1)] = first, second
    worst, state, mean = fa_bit.worst_mean(per_state)
    assert worst == 6.0 and state == ((0, 1, 0) if first > second else (1, 0, 1))
    assert mean == pytest.approx((6 + 11.0) / 8)


def test_worst_and_mean_need_every_state():
    per_state = dict.fromkeys(fa_bit.STATES[:-1], 1.0)
    with pytest.raises(fa_bit.BitError, match="missing"):
        fa_bit.worst_mean(per_state)


@pytest.mark.parametrize("first, second", [(1.05, 0.9), (0.9, 1.05)])
def test_worst_deviation_either_order(first, second):
    reference = dict.fromkeys(fa_bit.STATES, 100.0)
    measured = dict(reference)
    measured[(0, 0, 1)], measured[(1, 1, 0)] = 100 * first, 100 * second
    deviation, state = fa_bit.worst_deviation(measured, reference)
    assert deviation == pytest.approx(0.1) and state == ((1, 1, 0) if second == 0.9 else (0, 0, 1))


def test_lef_sizes():
    sizes = fa_bit.lef_sizes(CASES / "cells.lef", ["cell_a", "cell_b"])
    assert sizes == {"cell_a": (1.44, 3.36), "cell_b": (5.28, 3.36)}


@pytest.mark.parametrize("name, says", [("cell_garbled", "cannot read"), ("cell_twice", "two SIZE"),
                                        ("cell_absent", "no SIZE")])
def test_garbled_lef_fails(name, says):
    with pytest.raises(fa_bit.BitError, match=says):
        fa_bit.lef_sizes(CASES / "cells.lef", ["cell_a", name])


def test_cell_leakage_by_when():
    kit = libread.parse(fa_bit.kit_liberty({"name": "typ_1p20V_25C"}).read_text())
    assert fa_bit.cell_leakage(kit, "sg13g2_inv_1", {"A": 1, "Y": 0}) == 82.469
    assert fa_bit.cell_leakage(kit, "sg13g2_inv_1", {"A": 0, "Y": 1}) == 43.5374


@pytest.mark.parametrize("cell, says", [("cell_twice", "2 leakage_power"), ("cell_or", "cannot read"),
                                        ("cell_word", "not a number"), ("cell_absent", "0 cell")])
def test_garbled_liberty_fails(cell, says):
    library = libread.parse((CASES / "leakage.lib").read_text())
    with pytest.raises(fa_bit.BitError, match=says):
        fa_bit.cell_leakage(library, cell, {"A": 1, "B": 0, "Y": 0})


# The second check: each bit's leakage in each state against the sum of its cells' Liberty.

@pytest.fixture(scope="module")
def extracted():
    with shared_build("extracted"):
        proc = subprocess.run(["signoff", "extract", "signoff/wovix.toml", *fa_bit.CELLS], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, f"signoff extract failed:\n{proc.stdout}{proc.stderr}"


@pytest.fixture(scope="module", params=[c["name"] for c in fa_bit.corners()])
def leakage(request, extracted, tmp_path_factory):
    corner = next(c for c in fa_bit.corners() if c["name"] == request.param)
    folder = tmp_path_factory.mktemp(corner["name"])
    # Hold the lock while ngspice reads the netlists, since another worker may be extracting them.
    with shared_build("extracted"):
        fa_bit.simulate((corner, "fa_bit_leak", folder,
                         [f"leak_{fa_bit.state_name(s)}.txt" for s in fa_bit.STATES]))
    return corner, fa_bit.leak_powers(folder, corner["vdd"])


def test_ours_against_our_liberty(leakage):
    """Our bit within 1 % of wo_fa14tg_1's leakage_power plus both wo_inv_1's, in every state."""
    corner, found = leakage
    sums = fa_bit.liberty_sums(corner, ROOT / "lib", ["ours"])
    deviation, state = fa_bit.worst_deviation(found["ours"], sums["ours"])
    assert deviation <= OURS_TOLERANCE, f"ours {deviation:.1%} from its Liberty sum at {state}"


def test_ours_check_catches_a_swap_or_a_factor_of_two(leakage):
    """With these figures, any two states swapped or one state doubled or halved fails the check."""
    corner, found = leakage
    sums = fa_bit.liberty_sums(corner, ROOT / "lib", ["ours"])
    for first, second in itertools.combinations(fa_bit.STATES, 2):
        swapped = dict(found["ours"])
        swapped[first], swapped[second] = found["ours"][second], found["ours"][first]
        assert fa_bit.worst_deviation(swapped, sums["ours"])[0] > OURS_TOLERANCE, f"{first} and {second}"
    for state in fa_bit.STATES:
        for factor in (2.0, 0.5):
            scaled = dict(found["ours"])
            scaled[state] *= factor
            assert fa_bit.worst_deviation(scaled, sums["ours"])[0] > OURS_TOLERANCE


def test_kit_against_kit_liberty(leakage):
    """The kit's bit within 15 % of its cells' leakage_power in the kit's Liberty, in every state."""
    corner, found = leakage
    sums = fa_bit.liberty_sums(corner, ROOT / "lib", ["kit"])
    deviation, state = fa_bit.worst_deviation(found["kit"], sums["kit"])
    assert deviation <= KIT_TOLERANCE, f"kit {deviation:.1%} from the kit's Liberty sum at {state}"
