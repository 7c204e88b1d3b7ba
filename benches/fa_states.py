#!/usr/bin/env python3
"""Full adder state walk"""
import argparse
import bisect
import math
import os
import sys

INPUTS = ("v(a)", "v(b)", "v(ci)")
OUTPUTS = ("v(s)", "v(co)")
NAMES = {"v(a)": "A", "v(b)": "B", "v(ci)": "CI", "v(s)": "S", "v(co)": "CO"}
# Read the transient 1 ns after each input edge, never a settled level (design review DR-18).
READ_AFTER = 1e-9
MIN_ROWS = 5


class WalkError(ValueError):
    pass


def read(path, wanted=INPUTS + OUTPUTS, least=None, exact=False):
    """Time and {name: values} from a wrdata file with vector names.

    wanted: the columns it must hold (exact: those and no other, in that order); least: the
    fewest rows, MIN_ROWS by default.
    """
    least = MIN_ROWS if least is None else least
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise WalkError(f"cannot read {path}: {e.strerror}") from None
    names = [n.lower() for n in lines[0].split()] if lines else []
    if names[:1] != ["time"]:
        raise WalkError(f"{path}: header does not begin with time")
    if exact and names != ["time", *wanted]:
        raise WalkError(f"{path}: header is not time and {' '.join(wanted)}")
    for name in wanted:
        if name not in names:
            raise WalkError(f"{path}: no column {name}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WalkError(f"{path} line {number}: {len(words)} values for {len(names)} names")
        try:
            row = [float(w) for w in words]
        except ValueError:
            row = [math.nan]
        if not all(math.isfinite(v) for v in row):
            raise WalkError(f"{path} line {number}: not a number in {line.strip()!r}")
        if rows and row[0] <= rows[-1][0]:
            raise WalkError(f"{path} line {number}: time {row[0]:g} does not rise")
        rows.append(row)
    if len(rows) < least:
        raise WalkError(f"{path}: {len(rows)} rows, fewer than {least}")
    columns = {name: [row[i] for row in rows] for i, name in enumerate(names)}
    return columns.pop("time"), columns


def crossings(time, value, level, start=0, stop=None):
    """(time, rising) of each crossing of level, linearly interpolated, in samples start..stop."""
    stop = len(time) - 1 if stop is None else min(stop, len(time) - 1)
    found = []
    for i in range(start, stop):
        v0, v1 = value[i], value[i + 1]
        if (v0 < level) != (v1 < level):
            t = time[i] + (level - v0) * (time[i + 1] - time[i]) / (v1 - v0)
            found.append((t, v1 >= level))
    return found


def at(time, value, t):
    """value at t, linearly interpolated."""
    i = min(max(bisect.bisect_right(time, t) - 1, 0), len(time) - 2)
    t0, t1 = time[i], time[i + 1]
    return value[i] + (value[i + 1] - value[i]) * (t - t0) / (t1 - t0)


def expected(state):
    """(S, CO) of the full adder in state (A, B, CI)."""
    a, b, ci = state
    return a ^ b ^ ci, (a & b) | (ci & (a ^ b))


def describe(event):
    t, name, state = event[:3]
    bits = " ".join(f"{NAMES[n]}{s}" for n, s in zip(INPUTS, state))
    edge = "rose" if state[INPUTS.index(name)] else "fell"
    return f"{NAMES[name]} {edge} at {t * 1e9:.3f} ns into {bits}"


def events(time, columns, vdd):
    """(time, input, new state, old state) of each input 50 % crossing, in time order."""
    state = []
    for name in INPUTS:
        first = columns[name][0]
        if abs(first) <= 0.1 * vdd:
            state.append(0)
        elif abs(first - vdd) <= 0.1 * vdd:
            state.append(1)
        else:
            raise WalkError(f"{NAMES[name]} starts at {first:.4g} V, on neither rail")
    edges = sorted((t, name) for name in INPUTS for t, _ in crossings(time, columns[name], vdd / 2))
    found = []
    for t, name in edges:
        old = tuple(state)
        state[INPUTS.index(name)] ^= 1
        found.append((t, name, tuple(state), old))
    return found


def coverage(walk):
    """Fail unless the walk reads all 8 states and makes all 24 single-input transitions."""
    states = {(a, b, ci) for a in (0, 1) for b in (0, 1) for ci in (0, 1)}
    missing = sorted(states - {e[2] for e in walk})
    if missing:
        raise WalkError(f"states never reached: {missing}")
    made = {(e[3], e[2]) for e in walk}
    for old in sorted(states):
        for i in range(3):
            new = tuple(s ^ (j == i) for j, s in enumerate(old))
            if (old, new) not in made:
                raise WalkError(f"transition never made: {NAMES[INPUTS[i]]} from {old} to {new}")


def arcs(event):
    """(figure, output) of each arc that the event times: CI to CO while A != B, A to S always."""
    _, name, state, _ = event
    found = []
    if name == "v(ci)" and state[0] != state[1]:
        found.append(("cin_cout_ps", "v(co)"))
    if name == "v(a)":
        found.append(("a_s_ps", "v(s)"))
    return found


def delay(time, value, vdd, event, read, rising, output):
    """Seconds from the input's 50 % point to the output's last 50 % crossing before read."""
    start = max(bisect.bisect_right(time, event[0]) - 1, 0)
    stop = bisect.bisect_left(time, read) + 1
    found = [t for t, up in crossings(time, value, vdd / 2, start, stop)
             if up == rising and event[0] <= t <= read]
    if not found:
        raise WalkError(f"{NAMES[output]} is right at the read but never crosses {vdd / 2:.4g} V "
                        f"after {describe(event)}")
    return found[-1] - event[0]


def measure(time, columns, vdd, walk):
    """Figures, the event behind each worst one, and the timed edges that did not propagate."""
    settle, states, worst = (0.0, None), {}, {"cin_cout_ps": (0.0, None), "a_s_ps": (0.0, None)}
    stuck, before = [], {output: True for output in OUTPUTS}
    for i, event in enumerate(walk):
        t, name, state, old = event
        read = t + READ_AFTER
        if i + 1 < len(walk) and read >= walk[i + 1][0]:
            raise WalkError(f"next input edge comes before the read 1 ns after {describe(event)}")
        if read > time[-1]:
            raise WalkError(f"data ends before the read 1 ns after {describe(event)}")
        # Read both outputs against their full-adder values.
        ok = states.setdefault(state, True)
        right = {}
        for output, want in zip(OUTPUTS, expected(state)):
            level = at(time, columns[output], read)
            off = abs(level - (vdd if want else 0.0)) * 1000
            if off > settle[0] or settle[1] is None:
                settle = (off, f"{NAMES[output]} at {level:.4f} V after {describe(event)}")
            right[output] = (level > vdd / 2) == bool(want)
            ok = ok and right[output]
        states[state] = ok
        # Time the arcs; an output wrong at this read or the last has no edge of its own to time.
        for figure, output in arcs(event):
            if not right[output] or not before[output]:
                when = "this" if not right[output] else "the last"
                stuck.append(f"{NAMES[output]} wrong at {when} read, {describe(event)}")
                continue
            rising = bool(expected(state)[OUTPUTS.index(output)])
            ps = delay(time, columns[output], vdd, event, read, rising, output) * 1e12
            if ps > worst[figure][0] or worst[figure][1] is None:
                worst[figure] = (ps, describe(event))
        before = right
    for figure, (_, event) in worst.items():
        if event is None:
            raise WalkError(f"no edge of {figure[:-3]} propagated: " + "; ".join(stuck))
    return settle, sum(states.values()), worst, stuck


def main(argv=None):
    ap = argparse.ArgumentParser(description="Full adder state walk")
    ap.add_argument("--file", help="wrdata file (default $SIGNOFF_DIR/fa_states.txt)")
    ap.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    a = ap.parse_args(argv)
    try:
        path = a.file
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise WalkError("no --file and no SIGNOFF_DIR")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "fa_states.txt")
        text = a.vdd if a.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise WalkError("no --vdd and no SIGNOFF_VDD")
        try:
            vdd = float(text)
        except ValueError:
            vdd = math.nan
        if not (math.isfinite(vdd) and vdd > 0):
            raise WalkError(f"VDD {text!r} is not a positive number")
        time, columns = read(path)
        walk = events(time, columns, vdd)
        coverage(walk)
        settle, states_ok, worst, stuck = measure(time, columns, vdd, walk)
    except WalkError as e:
        print(f"fa_states: {e}", file=sys.stderr)
        return 1
    for line in stuck:
        print(f"not timed: {line}")
    print(f"worst settle: {settle[1]}")
    print(f"slowest CI to CO: {worst['cin_cout_ps'][1]}")
    print(f"slowest A to S: {worst['a_s_ps'][1]}")
    print(f"settle_mv = {settle[0]:.3f}")
    print(f"states_ok = {states_ok}")
    print(f"cin_cout_ps = {worst['cin_cout_ps'][0]:.2f}")
    print(f"a_s_ps = {worst['a_s_ps'][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
