#!/usr/bin/env python3
"""Adder bit beside the kit's"""
import argparse
import concurrent.futures
import math
import pathlib
import subprocess
import sys
import time as clock
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import fa_states  # noqa: E402
from char import libread, ngspice  # noqa: E402

CELLS = ("wo_fa14tg_1", "wo_inv_1", "wo_mux2tg_1", "sg13g2_xor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1")
BITS = ("ours", "kit")
# Each bit's nets under the names that fa_states reads; our outputs are the restoring inverters'.
NETS = {"ours": {"v(a)": "v(a_o)", "v(b)": "v(b_o)", "v(ci)": "v(ci_o)", "v(s)": "v(sn_o)", "v(co)": "v(con_o)"},
        "kit": {"v(a)": "v(a_k)", "v(b)": "v(b_k)", "v(ci)": "v(ci_k)", "v(s)": "v(s_k)", "v(co)": "v(co_k)"}}
INVERTED = {"ours": True, "kit": False}
OUTPUT_NAMES = {"ours": {"v(s)": "SN", "v(co)": "CON"}, "kit": {"v(s)": "S", "v(co)": "CO"}}
SUPPLIES = {"ours": {"bit": "i(vbit_o)", "drivers": "i(vdrv_o)"},
            "kit": {"bit": "i(vbit_k)", "drivers": "i(vdrv_k)"}}
WALK_COLUMNS = ("v(a_o)", "v(b_o)", "v(ci_o)", "v(sn_o)", "v(con_o)", "v(a_k)", "v(b_k)", "v(ci_k)",
                "v(s_k)", "v(co_k)", "i(vdrv_o)", "i(vbit_o)", "i(vdrv_k)", "i(vbit_k)")
# Vectors of each leak_ABC.txt, per bit: VDD, A, B, CI currents, then the S and CO outputs.
LEAK_VECTORS = {"ours": ("i(vbit_o)", "i(va_o)", "i(vb_o)", "i(vci_o)", "v(sn_o)", "v(con_o)"),
                "kit": ("i(vbit_k)", "i(va_k)", "i(vb_k)", "i(vci_k)", "v(s_k)", "v(co_k)")}
STATES = tuple((a, b, ci) for a in (0, 1) for b in (0, 1) for ci in (0, 1))
TRANSITIONS = 24
AREA_CELLS = {"ours": (("wo_fa14tg_1", 1), ("wo_inv_1", 2)),
              "kit": (("sg13g2_xor2_1", 2), ("sg13g2_a22oi_1", 1), ("sg13g2_inv_1", 1))}
FIGURES = ("cin_cout_ps", "a_s_ps", "leak_worst_pw", "leak_mean_pw", "energy_bit_fj", "energy_bit_drivers_fj")
MIN_ROWS = 100


class BitError(ValueError):
    pass


def kit_lef():
    return ngspice.kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def corners():
    """The specification's corners from the locked limits file."""
    data = tomllib.loads((ROOT / "signoff/wovix.limits.toml").read_text())
    return [{"name": c["name"], "process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"])}
            for c in data["corner"]]


def compose(deck, corner):
    """A run deck: the deck's title, models, vdd, the extracted cells and the two bits, the deck."""
    lines = pathlib.Path(deck).read_text().splitlines()
    head = [lines[0], *ngspice.model_lines(corner), f".param vdd={corner['vdd']}"]
    for cell in CELLS:
        netlist = ROOT / "build/extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise BitError(f"no {netlist}: run signoff extract signoff/wovix.toml {' '.join(CELLS)}")
        head.append(f".include {netlist}")
    head.append(f".include {ROOT / 'benches/fa_bit.sp'}")
    return "\n".join(head + lines[1:]) + "\n"


def read_walk(path):
    """Time and {name: values} from the walk's wrdata file; every column named, every value a number."""
    try:
        return fa_states.read(path, WALK_COLUMNS, MIN_ROWS, exact=True)
    except fa_states.WalkError as error:
        raise BitError(str(error)) from None


def bit_columns(columns, bit):
    return {alias: columns[name] for alias, name in NETS[bit].items()}


def edge_text(event):
    """The edge and the state it enters, as "A rose into 1 1 0"."""
    edge, _ = fa_states.describe(event).split(" at ")
    return f"{edge} into {' '.join(map(str, event[2]))}"


def walk_figures(time, columns, vdd, bit):
    """Worst CI to CO and A to S edge, worst level off its rail at the reads, energy per transition."""
    own = bit_columns(columns, bit)
    try:
        walk = fa_states.events(time, own, vdd)
        fa_states.coverage(walk)
    except fa_states.WalkError as e:
        raise BitError(f"{bit}: {e}") from None
    if len(walk) != TRANSITIONS:
        raise BitError(f"{bit}: {len(walk)} input edges, not {TRANSITIONS}")
    worst = {"cin_cout_ps": None, "a_s_ps": None}
    off_rail = (0.0, "")
    for i, event in enumerate(walk):
        read = event[0] + fa_states.READ_AFTER
        if i + 1 < len(walk) and read >= walk[i + 1][0]:
            raise BitError(f"{bit}: next input edge comes before the read after {fa_states.describe(event)}")
        if read > time[-1]:
            raise BitError(f"{bit}: data ends before the read after {fa_states.describe(event)}")
        # Read both outputs against the bit's function; a wrong level fails the run.
        want = [w ^ INVERTED[bit] for w in fa_states.expected(event[2])]
        for output, high in zip(fa_states.OUTPUTS, want):
            level = fa_states.at(time, own[output], read)
            if (level > vdd / 2) != bool(high):
                raise BitError(f"{bit}: {NETS[bit][output]} at {level:.4f} V after {fa_states.describe(event)}")
            off = abs(level - high * vdd) * 1000
            if off > off_rail[0]:
                off_rail = (off, f"{OUTPUT_NAMES[bit][output]} after {edge_text(event)}")
        # Time the arcs that this edge moves.
        for figure, output in fa_states.arcs(event):
            high = want[fa_states.OUTPUTS.index(output)]
            try:
                ps = fa_states.delay(time, own[output], vdd, event, read, bool(high), output) * 1e12
            except fa_states.WalkError as e:
                raise BitError(f"{bit}: {e}") from None
            if worst[figure] is None or ps > worst[figure][0]:
                worst[figure] = (ps, edge_text(event))
    for figure, found in worst.items():
        if found is None:
            raise BitError(f"{bit}: no edge timed for {figure}")
    energy = {}
    for supply, name in SUPPLIES[bit].items():
        energy[supply] = -vdd * float(np.trapezoid(columns[name], time)) / len(walk)
    return {"cin_cout_ps": worst["cin_cout_ps"], "a_s_ps": worst["a_s_ps"], "off_rail_mv": off_rail,
            "energy_bit_fj": energy["bit"] * 1e15,
            "energy_bit_drivers_fj": (energy["bit"] + energy["drivers"]) * 1e15}


def state_name(state):
    return "".join(map(str, state))


def leak_powers(folder, vdd):
    """{bit: {state: total static power in pW}} from the leak_ABC.txt files."""
    found = {bit: {} for bit in BITS}
    count = sum(len(v) for v in LEAK_VECTORS.values())
    for state in STATES:
        path = pathlib.Path(folder) / f"leak_{state_name(state)}.txt"
        if not path.is_file():
            raise BitError(f"no {path}")
        try:
            _, values = ngspice.read_columns(path, count)
        except ngspice.SpiceError as e:
            raise BitError(str(e)) from None
        values = [float(v[-1]) for v in values]
        for n, bit in enumerate(BITS):
            vdd_current, *input_currents, s, co = values[6 * n:6 * n + 6]
            # Check each output against the bit's function before its power counts.
            for name, level, high in zip(LEAK_VECTORS[bit][4:], (s, co), fa_states.expected(state)):
                high ^= INVERTED[bit]
                if abs(level - high * vdd) > 0.1 * vdd:
                    raise BitError(f"{bit} state {state_name(state)}: {name} at {level:.4g} V")
            power = -vdd * vdd_current - sum(vdd * bit_value * current
                                             for bit_value, current in zip(state, input_currents))
            found[bit][state] = power * 1e12
    return found


def worst_mean(per_state):
    """(worst power, its state, mean power) over all 8 states; a missing state fails."""
    missing = [state_name(s) for s in STATES if s not in per_state]
    if missing or len(per_state) != len(STATES):
        raise BitError(f"leakage states missing: {missing or 'extra states given'}")
    worst = max(STATES, key=lambda s: per_state[s])
    return per_state[worst], worst, sum(per_state.values()) / len(STATES)


def when_levels(text):
    """{pin: bit} of a Liberty when that is a product of literals, such as "A&!B&Y"."""
    levels = {}
    for literal in text.split("&"):
        literal = literal.strip()
        name = literal[1:] if literal.startswith("!") else literal
        if not name.isidentifier() or name in levels:
            raise BitError(f"when {text!r}: cannot read {literal!r}")
        levels[name] = 0 if literal.startswith("!") else 1
    return levels


def cell_leakage(library, cell, levels):
    """The leakage_power value of cell whose when agrees with levels {pin: bit}; exactly one must."""
    try:
        group = library.one("cell", cell)
    except libread.LibertyError as e:
        raise BitError(str(e)) from None
    found = []
    for entry in group.find("leakage_power"):
        when = when_levels(entry.get("when", ""))
        if all(levels.get(pin) == bit for pin, bit in when.items()):
            found.append(entry.get("value"))
    if len(found) != 1:
        raise BitError(f"{cell}: {len(found)} leakage_power groups for {levels}")
    try:
        value = float(found[0])
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise BitError(f"{cell}: leakage_power value {found[0]!r} is not a number")
    return value


def liberty_sum(library, bit, state):
    """pW of bit in state (A, B, CI): the sum of its cells' leakage_power at their pins' levels."""
    a, b, ci = state
    s, co = fa_states.expected(state)
    p, y = a ^ b, 1 - co
    if bit == "ours":
        return (cell_leakage(library, "wo_fa14tg_1", {"A": a, "B": b, "CI": ci, "S": s, "CO": co})
                + cell_leakage(library, "wo_inv_1", {"A": s, "Y": 1 - s})
                + cell_leakage(library, "wo_inv_1", {"A": co, "Y": 1 - co}))
    return (cell_leakage(library, "sg13g2_xor2_1", {"A": a, "B": b, "X": p})
            + cell_leakage(library, "sg13g2_xor2_1", {"A": p, "B": ci, "X": s})
            + cell_leakage(library, "sg13g2_a22oi_1", {"A1": a, "A2": b, "B1": p, "B2": ci, "Y": y})
            + cell_leakage(library, "sg13g2_inv_1", {"A": y, "Y": co}))


def kit_liberty(corner):
    return ngspice.kit_root() / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner['name']}.lib"


def liberty_sums(corner, folder, bits=BITS):
    """{bit: {state: pW}} of liberty_sum, ours from our Liberty in folder, the kit's from the kit's."""
    found = {}
    for bit in bits:
        path = pathlib.Path(folder) / f"wovix_{corner['name']}.lib" if bit == "ours" else kit_liberty(corner)
        try:
            library = libread.parse(path.read_text())
        except OSError as e:
            raise BitError(f"cannot read {path}: {e.strerror}") from None
        except libread.LibertyError as e:
            raise BitError(f"{path}: {e}") from None
        found[bit] = {state: liberty_sum(library, bit, state) for state in STATES}
    return found


def worst_deviation(measured, reference):
    """(|measured / reference - 1|, state) of the state that lies farthest from its reference."""
    if set(measured) != set(reference) or not measured:
        raise BitError("measured and reference states differ")
    state = max(sorted(measured), key=lambda s: abs(measured[s] / reference[s] - 1))
    return abs(measured[state] / reference[state] - 1), state


def lef_sizes(path, names):
    """{macro: (width, height)} from the SIZE line of each named MACRO; each must appear once."""
    sizes, macro = {}, None
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as e:
        raise BitError(f"cannot read {path}: {e.strerror}") from None
    for line in lines:
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
        elif words[:1] == ["END"] and len(words) == 2 and words[1] == macro:
            macro = None
        elif words[:1] == ["SIZE"] and macro in names:
            if macro in sizes:
                raise BitError(f"{path}: {macro} has two SIZE lines")
            try:
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise ValueError
                sizes[macro] = (float(words[1]), float(words[3]))
            except ValueError:
                raise BitError(f"{path}: {macro}: cannot read {line.strip()!r}") from None
    missing = [n for n in names if n not in sizes]
    if missing:
        raise BitError(f"{path}: no SIZE for {' '.join(missing)}")
    return sizes


def areas():
    """{bit: (um2, text)} from our LEF and the kit's."""
    found = {}
    for bit, lef in (("ours", ROOT / "lef/wovix.lef"), ("kit", kit_lef())):
        sizes = lef_sizes(lef, [name for name, _ in AREA_CELLS[bit]])
        total = sum(count * sizes[name][0] * sizes[name][1] for name, count in AREA_CELLS[bit])
        text = " + ".join(f"{count} x {name} ({sizes[name][0]:.2f} x {sizes[name][1]:.2f})" if count > 1
                          else f"{name} ({sizes[name][0]:.2f} x {sizes[name][1]:.2f})"
                          for name, count in AREA_CELLS[bit])
        found[bit] = (total, text)
    return found


def simulate(job):
    corner, deck, folder, outputs = job
    ngspice.run(folder, compose(ROOT / "benches" / f"{deck}.sp", corner), outputs)
    return corner["name"], deck


def corner_figures(corner, folder, liberty):
    """Every figure of both bits at one corner from its two run folders, and the Liberty sums."""
    vdd = corner["vdd"]
    time, columns = read_walk(folder / "walk/fa_bit_walk.txt")
    leak = leak_powers(folder / "leak", vdd)
    sums = liberty_sums(corner, liberty)
    found = {}
    for bit in BITS:
        figures = walk_figures(time, columns, vdd, bit)
        worst, state, mean = worst_mean(leak[bit])
        figures.update(leak_worst_pw=(worst, state_name(state)), leak_mean_pw=mean, leak_states=leak[bit],
                       liberty_states=sums[bit], liberty_deviation=worst_deviation(leak[bit], sums[bit]))
        for name in FIGURES:
            value = figures.get(name)
            number = value[0] if isinstance(value, tuple) else value
            if not isinstance(number, float) or not math.isfinite(number):
                raise BitError(f"{corner['name']} {bit}: {name} not read")
        found[bit] = figures
    return found


def commit_text():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", "benches/fa_bit.py", "benches/fa_bit.sp",
                  "benches/fa_bit_walk.sp", "benches/fa_bit_leak.sp", "benches/fa_states.py", "lef/wovix.lef", "lib",
                  *(f"cells/{c}" for c in CELLS if c.startswith("wo_")))
    return commit + (" with uncommitted changes to " + ", ".join(l[3:] for l in changed.splitlines())
                     if changed else "")


def ratio(a, b):
    return f"{a / b:.2f}"


def report(results, area, commit, seconds, jobs, liberty):
    out = ["# One adder bit of ours beside one of kit cells", "",
           "Generated by `make report-fa-bit` (benches/fa_bit.py); do not edit. Every figure below is",
           f"from that command at commit {commit}: `signoff extract` netlists of all six cells,",
           "the kit's models (cornerMOSlv.lib, mos_tt or mos_ss) and its .spiceinit, one ngspice",
           f"process per deck ({len(results) * 2} decks, {jobs} at a time, {seconds:.0f} s).", "",
           "## Design", "",
           "| | ours | kit |", "|---|---|---|",
           "| cells | wo_fa14tg_1, a wo_inv_1 on S and one on CO | P = sg13g2_xor2_1(A, B), "
           "S = sg13g2_xor2_1(P, CI), Y = sg13g2_a22oi_1(A, B, P, CI) = !(A&B \\| P&CI), CO = sg13g2_inv_1(Y) |",
           "| bit outputs | SN = !S and CON = !CO, the restoring inverters' outputs | S and CO |",
           "| wire inside the bit | 1.2 fF on S and on CO, adder to restoring cell | none |",
           "| drivers, own supply | A and B each from a wo_mux2tg_1, CI from a wo_inv_1 | the same, a set of its own |",
           "| loads, own supply | each bit output: a wo_inv_1 input and 1.2 fF | the same |", "",
           "You find both bits in one deck per corner (`benches/fa_bit_walk.sp` with `benches/fa_bit.sp`),",
           "walked through the 24 single-input transitions of `benches/fa_states.sp`, an edge every 2 ns.",
           "Each output is read 1 ns after each input's 50 % point and must be on the bit's side of VDD/2",
           "at every read. A delay runs from the bit's input pin (its driver's output) at 50 % to the",
           "bit's output at 50 %; the worst edge is kept over the edges that move that output (CI to CO",
           "while A != B, A to S always). Energy per transition is a supply's energy over the 49 ns walk",
           "divided by 24: from the bit's own VDD, and from the bit's plus its drivers' VDD; the",
           "drivers' part includes the charge that they push through a pass input. Leakage",
           "(`benches/fa_bit_leak.sp`, outputs unloaded) is total static power in `.op` with ideal DC",
           "sources on A, B and CI: V x I of the bit's VDD and of its three input sources (design review",
           "DR-15), in each of the 8 states A B CI.", "",
           "`tests/test_fa_bit.py` checks the leakage against a second source in every state: ours within",
           "1 % of the sum of wo_fa14tg_1's and both wo_inv_1's Liberty leakage_power at their pins'",
           "levels (char/, each cell simulated alone), where two states swapped or one state doubled or",
           "halved would miss; the kit's bit within 15 % of the same sum over the kit's own Liberty.", "",
           "## Area", "",
           "| bit | cells (um, LEF SIZE) | um2 |", "|---|---|---:|",
           f"| ours | {area['ours'][1]} | {area['ours'][0]:.3f} |",
           f"| kit | {area['kit'][1]} | {area['kit'][0]:.3f} |",
           f"| ours / kit | | {ratio(area['ours'][0], area['kit'][0])} |", "",
           "Our LEF is lef/wovix.lef, the kit's `libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef`.", ""]
    for corner, found in results.items():
        ours, kit = found["ours"], found["kit"]
        out += [f"## {corner}", "",
                "| figure | ours | kit | ours / kit | worst edge (A B CI after it) or state, ours; kit |",
                "|---|---:|---:|---:|---|"]
        for name, label in (("cin_cout_ps", "CI to CO delay, worst edge (ps)"),
                            ("a_s_ps", "A to S delay, worst edge (ps)")):
            out.append(f"| {label} | {ours[name][0]:.1f} | {kit[name][0]:.1f} "
                       f"| {ratio(ours[name][0], kit[name][0])} | {ours[name][1]}; {kit[name][1]} |")
        out.append(f"| leakage, worst state (pW) | {ours['leak_worst_pw'][0]:.1f} | {kit['leak_worst_pw'][0]:.1f} "
                   f"| {ratio(ours['leak_worst_pw'][0], kit['leak_worst_pw'][0])} "
                   f"| {ours['leak_worst_pw'][1]}; {kit['leak_worst_pw'][1]} |")
        out.append(f"| leakage, mean of 8 states (pW) | {ours['leak_mean_pw']:.1f} | {kit['leak_mean_pw']:.1f} "
                   f"| {ratio(ours['leak_mean_pw'], kit['leak_mean_pw'])} | |")
        for name, label in (("energy_bit_fj", "energy per transition, bit's VDD (fJ)"),
                            ("energy_bit_drivers_fj", "energy per transition, bit's and drivers' VDD (fJ)")):
            out.append(f"| {label} | {ours[name]:.2f} | {kit[name]:.2f} | {ratio(ours[name], kit[name])} | |")
        out.append(f"| worst output level off its rail at a read (mV) | {ours['off_rail_mv'][0]:.1f} "
                   f"| {kit['off_rail_mv'][0]:.1f} | | {ours['off_rail_mv'][1]}; {kit['off_rail_mv'][1]} |")
        out += ["", "Leakage in each state (pW), simulated and as the sum of each cell's Liberty leakage_power",
                f"at its pins' levels ({liberty}/wovix_{corner}.lib for ours, the kit's",
                f"`libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib` for the kit's cells):", "",
                "| A B CI | " + " | ".join(state_name(s) for s in STATES) + " | farthest from the sum |",
                "|---|" + "---:|" * len(STATES) + "---|"]
        for bit in BITS:
            deviation, state = found[bit]["liberty_deviation"]
            out.append(f"| {bit} | " + " | ".join(f"{found[bit]['leak_states'][s]:.1f}" for s in STATES)
                       + f" | {deviation * 100:.2g} % at {state_name(state)} |")
            out.append(f"| {bit}, Liberty sum | " + " | ".join(f"{found[bit]['liberty_states'][s]:.1f}" for s in STATES)
                       + " | |")
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default=str(ROOT / "reports/fa_bit_comparison.md"))
    parser.add_argument("--work", default=str(ROOT / "build/fa_bit"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--liberty", default="lib", help="folder of our wovix_CORNER.lib, from the root")
    options = parser.parse_args(argv)
    work = pathlib.Path(options.work)
    start = clock.monotonic()
    try:
        area = areas()
        jobs = []
        for corner in corners():
            jobs.append((corner, "fa_bit_walk", work / corner["name"] / "walk", ["fa_bit_walk.txt"]))
            jobs.append((corner, "fa_bit_leak", work / corner["name"] / "leak",
                         [f"leak_{state_name(s)}.txt" for s in STATES]))
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            list(pool.map(simulate, jobs))
        results = {corner["name"]: corner_figures(corner, work / corner["name"], ROOT / options.liberty)
                   for corner in corners()}
    except (BitError, ngspice.SpiceError) as e:
        print(f"fa_bit: {e}", file=sys.stderr)
        return 1
    seconds = clock.monotonic() - start
    pathlib.Path(options.output).write_text(report(results, area, commit_text(), seconds, options.jobs,
                                                   options.liberty))
    for corner, found in results.items():
        for bit in BITS:
            figures = found[bit]
            print(f"fa_bit {corner} {bit}: " + ", ".join(
                f"{name}={(figures[name][0] if isinstance(figures[name], tuple) else figures[name]):.4g}"
                for name in FIGURES))
    print(f"fa_bit: area ours {area['ours'][0]:.3f} um2, kit {area['kit'][0]:.3f} um2; {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
