"""Full adder state walk tests"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "fa_states")
SCRIPT = os.path.join(ROOT, "benches", "fa_states.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fa_states  # noqa: E402

VDD = 1.2
EDGE = 20e-12
STEP = 2e-9
DELAY = 50e-12
COLUMNS = ("v(a)", "v(b)", "v(ci)", "v(s)", "v(co)")


DECK = os.path.join(ROOT, "benches", "fa_states.sp")
# The deck's driver of each input, and whether it inverts.
DRIVERS = {"a": ("XDA a_in 0 0 a vdd 0 wo_mux2tg_1", False), "b": ("XDB b_in 0 0 b vdd 0 wo_mux2tg_1", False),
           "ci": ("XDCI ci_in ci vdd 0 wo_inv_1", True)}


def deck_sources(path=DECK):
    """Each input's (time, level) pairs from the deck's pwl sources, levels 0 or 1 at the pin."""
    text = open(path).read().replace("\n+", " ")
    lines = [line.split() for line in text.splitlines()]
    found = {}
    for pin, (driver, inverts) in DRIVERS.items():
        assert driver.split() in lines, f"{path}: no driver line {driver!r}"
        source = [words for words in lines if words[:2] == [f"V{pin.upper()}", f"{pin}_in"]]
        assert len(source) == 1, f"{path}: {len(source)} sources of {pin}_in"
        words = " ".join(source[0][3:])
        assert words.startswith("pwl(") and words.endswith(")"), f"{path}: {pin}_in is no pwl"
        values = words[4:-1].split()
        pairs = []
        for time, level in zip(values[::2], values[1::2]):
            assert level in ("0", "{vdd}"), f"{path}: {pin}_in level {level}"
            pairs.append((float(time.replace("n", "e-9")), (level == "{vdd}") != inverts))
        found[pin] = pairs
    return found


def deck_walk(path=DECK):
    """The deck's events as the bench lists them (time, input, new state, old state), and its states."""
    sources = deck_sources(path)
    state = [sources[pin][0][1] for pin in DRIVERS]
    edges = sorted(((t0 + t1) / 2, k) for k, pin in enumerate(DRIVERS)
                   for (t0, v0), (t1, v1) in zip(sources[pin], sources[pin][1:]) if v0 != v1)
    states = [tuple(int(s) for s in state)]
    for _, k in edges:
        state[k] = not state[k]
        states.append(tuple(int(s) for s in state))
    events = [(time, COLUMNS[k], new, old) for (time, k), old, new in zip(edges, states, states[1:])]
    return events, states


WALK = deck_walk()[1]


def adder(state):
    a, b, ci = state
    return {"v(s)": a ^ b ^ ci, "v(co)": (a & b) | (ci & (a ^ b))}


def write_walk(path, states=WALK, delay=None, level=None, ramp=False, times=None,
               tail=STEP, names=COLUMNS):
    """Write the walk as wrdata: 20 ps input edges at times, outputs following each.

    delay and level map (event, column) to the output's 50 % delay (a tuple for a bounce) and
    its level at the read; with ramp, a level given is twice as far from its rail until 0.5 ns
    after the edge and ramps to the rail by 1.5 ns, passing the given level at the read.
    """
    delay, level = delay or {}, level or {}
    times = times or [STEP * (i + 1) for i in range(len(states) - 1)]
    end = times[-1] + tail
    start = dict(zip(COLUMNS, states[0]), **adder(states[0]))
    points = {c: [(0.0, VDD * start[c])] for c in COLUMNS}
    for i, (old, new) in enumerate(zip(states, states[1:])):
        t = times[i]
        changed = COLUMNS[[o != n for o, n in zip(old, new)].index(True)]
        points[changed] += [(t - EDGE / 2, VDD * (1 - new[COLUMNS.index(changed)])),
                            (t + EDGE / 2, VDD * new[COLUMNS.index(changed)])]
        for column, want in adder(new).items():
            target = level.get((i, column), VDD * want)
            ramped = ramp and (i, column) in level
            if ramped:
                target = 2 * target - VDD * want
            now = points[column][-1][1]
            if target != now:
                d = delay.get((i, column), DELAY)
                # Bounce between the levels when given several delays.
                for k, d in enumerate(d if isinstance(d, tuple) else (d,)):
                    ends = (now, target) if k % 2 == 0 else (target, now)
                    points[column] += [(t + d - EDGE / 2, ends[0]), (t + d + EDGE / 2, ends[1])]
            if ramped:
                points[column] += [(t + 0.5e-9, target), (t + 1.5e-9, VDD * want)]
    # Round times as printed, so that no two rows share a time.
    grid = set(np.arange(0.0, end, 0.1e-9)) | {end}
    grid |= {t for p in points.values() for t, _ in p if 0 <= t <= end}
    time = np.array(sorted({float(f"{t:.8e}") for t in grid}))
    values = {c: np.interp(time, *zip(*points[c])) for c in COLUMNS}
    with open(path, "w") as f:
        f.write(" time            " + "".join(f"{n:<16}" for n in names) + "\n")
        for k, t in enumerate(time):
            f.write(" ".join(f"{v: .8e}" for v in [t] + [values[n.lower()][k] for n in names]) + "\n")
    return path


def short(event, column, mv):
    """A level mv short of the column's rail after the event."""
    return VDD - mv / 1000 if adder(WALK[event + 1])[column] else mv / 1000


def run(capsys, *argv):
    code = fa_states.main(list(argv))
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines() if "=" in line)
    return code, {k: float(v) for k, v in figures.items()}, out, err


def walk_run(tmp_path, capsys, **case):
    path = write_walk(str(tmp_path / "fa_states.txt"), **case)
    return run(capsys, "--file", path, "--vdd", str(VDD))


def events_where(test):
    """Indices of the walk's events (old, new, input index) that pass test."""
    found = []
    for i, (old, new) in enumerate(zip(WALK, WALK[1:])):
        if test(old, new, [o != n for o, n in zip(old, new)].index(True)):
            found.append(i)
    return found


CIN_COUT = events_where(lambda old, new, k: k == 2 and new[0] != new[1])
A_S = events_where(lambda old, new, k: k == 0)


def test_deck_walks_every_transition_once():
    events, states = deck_walk()
    fa_states.coverage(events)
    pairs = list(zip(states, states[1:]))
    assert len(pairs) == len(set(pairs)) == 24
    assert [event[0] for event in events] == pytest.approx([1.025e-9 + STEP * i for i in range(24)], abs=1e-15)
    # The deck's head names the same walk.
    named = [w for w in open(DECK).read().split("the walk ")[1].split(" is an Euler")[0].split() if w != "*"]
    assert named == ["".join(map(str, s)) for s in states]
    assert len(CIN_COUT) == 4 and len(A_S) == 8


def test_deck_walk_without_two_edges_fails(tmp_path):
    # Drop B's rise at 25 ns and fall at 29 ns.
    text = open(DECK).read()
    assert " 25n 0 25.05n {vdd}\n+ 29n {vdd} 29.05n 0 " in text
    text = text.replace(" 25n 0 25.05n {vdd}\n+ 29n {vdd} 29.05n 0 ", "\n+ ")
    path = tmp_path / "fa_states.sp"
    path.write_text(text)
    events, _ = deck_walk(str(path))
    with pytest.raises(fa_states.WalkError, match="never"):
        fa_states.coverage(events)


# Clean walk.

def test_clean_walk(tmp_path, capsys):
    delay = {(i, "v(s)"): 41.3e-12 for i in range(24)}
    delay.update({(i, "v(co)"): 67.9e-12 for i in range(24)})
    code, figures, out, err = walk_run(tmp_path, capsys, delay=delay)
    assert code == 0, err
    assert list(figures) == ["settle_mv", "states_ok", "cin_cout_ps", "a_s_ps"]
    assert figures["settle_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["states_ok"] == 8
    assert figures["cin_cout_ps"] == pytest.approx(67.9, abs=0.5)
    assert figures["a_s_ps"] == pytest.approx(41.3, abs=0.5)


def test_environment_and_column_order(tmp_path):
    write_walk(str(tmp_path / "fa_states.txt"), names=("V(CO)", "v(s)", "V(CI)", "v(b)", "V(A)"))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    proc = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env,
                          cwd=ROOT, timeout=60)
    assert proc.returncode == 0, proc.stderr
    lines = [line for line in proc.stdout.splitlines() if "=" in line]
    assert lines == ["settle_mv = 0.000", "states_ok = 8", "cin_cout_ps = 50.00", "a_s_ps = 50.00"]


# Levels are printed as measured, never rounded or clamped.

@pytest.mark.parametrize("off, printed", [(0.0501, "50.100"), (0.0499, "49.900")])
def test_settle_printed_as_measured(tmp_path, capsys, off, printed):
    event = WALK.index((1, 1, 0)) - 1
    code, figures, out, err = walk_run(tmp_path, capsys, level={(event, "v(co)"): VDD - off})
    assert code == 0, err
    assert f"settle_mv = {printed}\n" in out
    assert "worst settle: CO at" in out


def test_settle_read_at_one_ns(tmp_path, capsys):
    # A level that ramps 200 mV a ns to its rail and is 100 mV short 1 ns after the edge (DR-18):
    # a read 5 fs early or late moves the figure by 0.001 mV.
    level = {(5, "v(s)"): short(5, "v(s)", 100)}
    code, figures, out, err = walk_run(tmp_path, capsys, ramp=True, level=level)
    assert code == 0, err
    assert figures["settle_mv"] == pytest.approx(100.0, abs=0.001)


# The worst is found wherever it stands in the walk.

@pytest.mark.parametrize("order", ["slow first", "slow last"])
@pytest.mark.parametrize("figure, column, events", [("cin_cout_ps", "v(co)", CIN_COUT),
                                                    ("a_s_ps", "v(s)", A_S)])
def test_slowest_edge(tmp_path, capsys, order, figure, column, events):
    slow, other = (events[0], events[-1]) if order == "slow first" else (events[-1], events[0])
    delay = {(i, column): 40e-12 for i in events}
    delay[(slow, column)] = 90e-12
    delay[(other, column)] = 60e-12
    code, figures, out, err = walk_run(tmp_path, capsys, delay=delay)
    assert code == 0, err
    assert figures[figure] == pytest.approx(90.0, abs=0.5)


@pytest.mark.parametrize("first, last", [(45.0, 30.0), (30.0, 45.0)])
def test_worst_settle(tmp_path, capsys, first, last):
    level = {(0, "v(s)"): short(0, "v(s)", first), (23, "v(co)"): short(23, "v(co)", last)}
    code, figures, out, err = walk_run(tmp_path, capsys, level=level)
    assert code == 0, err
    assert figures["settle_mv"] == pytest.approx(45.0, abs=0.001)


def test_bounce_takes_last_crossing(tmp_path, capsys):
    # Cross, fall back and cross again.
    event = A_S[3]
    delay = {(event, "v(s)"): (30e-12, 60e-12, 95e-12)}
    code, figures, out, err = walk_run(tmp_path, capsys, delay=delay)
    assert code == 0, err
    assert figures["a_s_ps"] == pytest.approx(95.0, abs=0.5)
    assert f"slowest A to S: A {'rose' if WALK[event + 1][0] else 'fell'} at" in out


# Logic.

def test_wrong_state(tmp_path, capsys):
    # CO low in A1 B1 CI0, on no timed arc: only the state count may drop.
    entries = [i for i in range(24) if WALK[i + 1] == (1, 1, 0)]
    level = {(i, "v(co)"): 0.4 for i in entries}
    code, figures, out, err = walk_run(tmp_path, capsys, level=level)
    assert code == 0, err
    assert len(entries) == 3
    assert figures["states_ok"] == 7
    assert figures["settle_mv"] == pytest.approx(800.0, abs=0.001)


@pytest.mark.parametrize("column, events, how", [("v(co)", CIN_COUT, "stuck"), ("v(s)", A_S, "stuck"),
                                                 ("v(co)", CIN_COUT, "late"), ("v(s)", A_S, "late")])
def test_never_crossing(tmp_path, capsys, column, events, how):
    event = events[len(events) // 2]
    # Stop 50 mV short of the middle, or cross after the read: the state fails, the edge is not timed.
    case = {"level": {(event, column): short(event, column, VDD * 500 + 50)}} if how == "stuck" \
        else {"delay": {(event, column): 1.2e-9}}
    code, figures, out, err = walk_run(tmp_path, capsys, **case)
    assert code == 0, err
    assert figures["states_ok"] == 7
    name = {"v(co)": "CO", "v(s)": "S"}[column]
    assert f"not timed: {name} wrong at this read, " in out
    assert f"at {STEP * (event + 1) * 1e9:.3f} ns" in out


def test_wrong_before_the_edge(tmp_path, capsys):
    # CO left high in A0 B1 CI0 is already high when CI rises into A0 B1 CI1: no edge to time.
    event = [i for i in range(24) if (WALK[i], WALK[i + 1]) == ((0, 1, 1), (0, 1, 0))][0]
    code, figures, out, err = walk_run(tmp_path, capsys, level={(event, "v(co)"): 0.65})
    assert code == 0, err
    assert figures["states_ok"] == 7
    assert "not timed: CO wrong at the last read, CI rose" in out


@pytest.mark.parametrize("column, events, figure", [("v(co)", CIN_COUT, "cin_cout"), ("v(s)", A_S, "a_s")])
def test_no_edge_propagates(tmp_path, capsys, column, events, figure):
    level = {(event, column): short(event, column, VDD * 500 + 50) for event in events}
    code, figures, out, err = walk_run(tmp_path, capsys, level=level)
    assert code == 1
    assert f"no edge of {figure} propagated" in err
    assert "=" not in out


# Coverage and timing of the walk.

def test_missing_transition(tmp_path, capsys):
    # Take A1 B1 CI0 to A1 B1 CI1 the long way round, through B.
    k = list(zip(WALK, WALK[1:])).index(((1, 1, 0), (1, 1, 1)))
    states = WALK[:k + 1] + [(1, 0, 0), (1, 0, 1)] + WALK[k + 1:]
    code, figures, out, err = walk_run(tmp_path, capsys, states=states)
    assert code == 1
    assert "transition never made: CI from (1, 1, 0) to (1, 1, 1)" in err


def test_missing_state(tmp_path, capsys):
    code, figures, out, err = walk_run(tmp_path, capsys, states=[(0, 0, 0), (0, 0, 1), (0, 0, 0)])
    assert code == 1
    assert "states never reached" in err


# Files and arguments.

@pytest.mark.parametrize("name, problem", [("no_co.txt", "no column v(co)"),
                                           ("word.txt", "line 6: not a number"),
                                           ("short_line.txt", "line 6: 5 values for 6 names")])
def test_hand_cases(capsys, name, problem):
    code, figures, out, err = run(capsys, "--file", os.path.join(CASES, name), "--vdd", "1.2")
    assert code == 1
    assert problem in err


def test_missing_file(tmp_path, capsys):
    code, figures, out, err = run(capsys, "--file", str(tmp_path / "fa_states.txt"), "--vdd", "1.2")
    assert code == 1
    assert "cannot read" in err


def test_missing_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, out, err = run(capsys, "--vdd", "1.2")
    assert code == 1
    assert "SIGNOFF_DIR" in err


def test_missing_vdd(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write_walk(str(tmp_path / "fa_states.txt"))
    code, figures, out, err = run(capsys, "--file", path)
    assert code == 1
    assert "SIGNOFF_VDD" in err


@pytest.mark.parametrize("vdd", ["0", "-1.2", "1,2", "nan", "inf", ""])
def test_bad_vdd(tmp_path, capsys, vdd):
    path = write_walk(str(tmp_path / "fa_states.txt"))
    code, figures, out, err = run(capsys, "--file", path, "--vdd", vdd)
    assert code == 1
    assert "not a positive number" in err


def test_time_not_rising(tmp_path, capsys):
    path = write_walk(str(tmp_path / "fa_states.txt"))
    with open(path) as f:
        lines = f.readlines()
    lines[10], lines[11] = lines[11], lines[10]
    (tmp_path / "swapped.txt").write_text("".join(lines))
    code, figures, out, err = run(capsys, "--file", str(tmp_path / "swapped.txt"), "--vdd", "1.2")
    assert code == 1
    assert "line 12: time" in err and "does not rise" in err


# Limits, each with a case 1 ps, 1 mV or one row on either side.

@pytest.mark.parametrize("ps", [-1, 1])
def test_crossing_at_the_input(tmp_path, capsys, ps):
    # An output that crosses before its input's 50 % point has no delay to report.
    delay = {(event, "v(s)"): ps * 1e-12 for event in A_S}
    code, figures, out, err = walk_run(tmp_path, capsys, delay=delay)
    if ps < 0:
        assert code == 1
        assert "S is right at the read but never crosses" in err
    else:
        assert code == 0, err
        assert figures["a_s_ps"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("ps", [-1, 1])
def test_next_edge_at_the_read(tmp_path, capsys, ps):
    times = [STEP * (i + 1) for i in range(24)]
    times[12:] = [t - STEP + 1e-9 + ps * 1e-12 for t in times[12:]]
    code, figures, out, err = walk_run(tmp_path, capsys, times=times)
    if ps < 0:
        assert code == 1
        assert "before the read 1 ns after" in err and f"at {times[11] * 1e9:.3f} ns" in err
    else:
        assert code == 0, err
        assert figures["states_ok"] == 8


@pytest.mark.parametrize("ps", [-1, 1])
def test_data_ends_at_the_read(tmp_path, capsys, ps):
    code, figures, out, err = walk_run(tmp_path, capsys, tail=1e-9 + ps * 1e-12)
    if ps < 0:
        assert code == 1
        assert "data ends before the read" in err
    else:
        assert code == 0, err
        assert figures["states_ok"] == 8


@pytest.mark.parametrize("want", [1, 0])
@pytest.mark.parametrize("mv", [1, -1])
def test_threshold_at_half_vdd(tmp_path, capsys, want, mv):
    # CO 1 mV from VDD/2 after a B edge, on the side of its right level or the other.
    event = events_where(lambda old, new, k: k == 1 and adder(new)["v(co)"] == want)[0]
    level = {(event, "v(co)"): VDD / 2 + (1 if want else -1) * mv / 1000}
    code, figures, out, err = walk_run(tmp_path, capsys, level=level)
    assert code == 0, err
    assert figures["states_ok"] == (8 if mv > 0 else 7)


@pytest.mark.parametrize("rows, fails", [(4, True), (5, False)])
def test_row_count(tmp_path, rows, fails):
    lines = open(write_walk(str(tmp_path / "fa_states.txt"))).readlines()
    path = tmp_path / "rows.txt"
    path.write_text("".join(lines[:rows + 1]))
    if fails:
        with pytest.raises(fa_states.WalkError, match=f"{rows} rows, fewer than 5"):
            fa_states.read(str(path))
    else:
        time, columns = fa_states.read(str(path))
        assert len(time) == rows


@pytest.mark.parametrize("rail", [0, 1])
@pytest.mark.parametrize("mv", [121, 119])
def test_input_rail_window(tmp_path, capsys, rail, mv):
    # CI starts 1 mV outside or inside 0.1 VDD of its rail; the walk is turned to start there.
    k = next(i for i, state in enumerate(WALK) if state[2] == rail)
    path = write_walk(str(tmp_path / "fa_states.txt"), states=WALK[k:] + WALK[1:k + 1])
    value = mv / 1000 if rail == 0 else VDD - mv / 1000
    lines = open(path).readlines()
    words = lines[1].split()
    words[3] = f"{value:.8e}"
    lines[1] = "  ".join(words) + "\n"
    open(path, "w").writelines(lines)
    code, figures, out, err = run(capsys, "--file", path, "--vdd", str(VDD))
    if mv > 0.1 * VDD * 1000:
        assert code == 1
        assert f"CI starts at {value:.4g} V, on neither rail" in err
    else:
        assert code == 0, err
        assert figures["states_ok"] == 8
