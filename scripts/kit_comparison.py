#!/usr/bin/env python3
"""Our cells beside the kit's"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from char import libread, setup  # noqa: E402

KIT_LIB = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
COMMAND = "`python3 scripts/kit_comparison.py` (`make report-kit`)"
# The display units below hold only for these library units.
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1 pf", "leakage_power_unit": "1pW", "voltage_unit": "1V"}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
TABLES = (("delay rise", "cell_rise"), ("delay fall", "cell_fall"),
          ("transition rise", "rise_transition"), ("transition fall", "fall_transition"))
ENERGY = (("internal energy rise", "rise_power"), ("internal energy fall", "fall_power"))
# A kit-by-char/ figure further than this from the kit's own is named in the report.
SPREAD = 0.10


class ComparisonError(ValueError):
    pass


def number(text, what):
    # Refuse a blank, garbled, zero or negative figure.
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ComparisonError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ComparisonError(f"{what}: {value:g} is not a positive figure")
    return value


def load(path):
    """One Liberty, parsed, with the units and thresholds this report reads."""
    try:
        library = libread.parse(pathlib.Path(path).read_text())
    except OSError as error:
        raise ComparisonError(f"cannot read {path}: {error.strerror}") from None
    except libread.LibertyError as error:
        raise ComparisonError(f"{path}: {error}") from None
    # Check the units the columns are printed in.
    for key, unit in UNITS.items():
        found = library.get(key)
        found = " ".join(found) if isinstance(found, list) else found
        if found is None or found.replace(" ", "").lower() != unit.replace(" ", "").lower():
            raise ComparisonError(f"{path}: {key} is {found!r}, this report reads {unit!r}")
    return library


def thresholds(library, path):
    """Delay and slew thresholds in percent."""
    values = {}
    for key in THRESHOLDS:
        if library.get(key) is None:
            raise ComparisonError(f"{path}: no {key}")
        values[key] = number(library.get(key), f"{path}: {key}")
    return values


def one(group, kind, name, where):
    """The only subgroup of a kind and name."""
    try:
        return group.one(kind, name)
    except libread.LibertyError:
        count = len(group.find(kind, name))
        raise ComparisonError(f"{where}: {count} {kind} {name or ''} groups, need one".replace("  ", " ")) from None


def attribute(group, key, where):
    """A positive number attribute."""
    if group.get(key) is None:
        raise ComparisonError(f"{where}: no {key}")
    return number(group.get(key), f"{where}: {key}")


def pins(cell, direction, where):
    """Sorted names of the pins of one direction."""
    found = sorted(p.args[0] for p in cell.find("pin") if p.get("direction") == direction)
    if not found:
        raise ComparisonError(f"{where}: no {direction} pin")
    return found


def ungated(output, kind, pin, where):
    """The timing or internal_power group of pin to output without `when`."""
    groups = [g for g in output.find(kind) if g.get("related_pin") == pin and g.get("when") is None]
    if len(groups) != 1:
        raise ComparisonError(f"{where}: {len(groups)} {kind} groups from {pin} without when, need one")
    return groups[0]


def value_at(group, kind, slew, load_pf, where):
    """One table of a timing group, looked up at the point."""
    table = one(group, kind, None, where)
    try:
        return number(libread.lookup(libread.read_table(table), slew, load_pf), f"{where} {kind}")
    except libread.LibertyError as error:
        raise ComparisonError(f"{where} {kind}: {error}") from None


def leakage_states(cell, where):
    """(value, when) of each leakage_power state."""
    states = cell.find("leakage_power")
    if not states:
        raise ComparisonError(f"{where}: no leakage_power states")
    found = []
    for state in states:
        value = attribute(state, "value", f"{where} leakage_power")
        if state.get("when") is None:
            raise ComparisonError(f"{where}: leakage_power without when")
        found.append((value, state.get("when")))
    return found


def worst(states):
    """The (value, when) state with the largest value; the first of equals."""
    return max(states, key=lambda state: state[0])


def worst_leakage(cell, where):
    """(value, when) of the leakage_power state with the largest value."""
    return worst(leakage_states(cell, where))


def literals(when, where):
    """A when string as (pin, bit) pairs; the kit's '(!A0 * A1)' and our '!A0&A1' read alike."""
    found = set()
    for term in re.split(r"[&*]", when.replace("(", " ").replace(")", " ")):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if not match:
            raise ComparisonError(f"{where}: cannot read when {when!r}")
        found.add((match.group(2), 0 if match.group(1) else 1))
    return frozenset(found)


def canonical(pairs):
    """Literals in pin order: '!A0&A1'."""
    return "&".join(("" if bit else "!") + name for name, bit in sorted(pairs))


def when_rows(output, output_name, pin, slew, load_pf, where):
    """Delay and transition of each `when` group of pin at the point, by its literals."""
    rows = {}
    for timing in output.find("timing"):
        if timing.get("related_pin") != pin or timing.get("when") is None:
            continue
        condition = canonical(literals(timing.get("when"), f"{where} {pin}->{output_name}"))
        prefix = f"{pin}→{output_name} when {condition}"
        if f"{prefix} delay rise (ps)" in rows:
            raise ComparisonError(f"{where}: two timing groups from {pin} when {condition}")
        for label, kind in TABLES:
            value = value_at(timing, kind, slew, load_pf, f"{where} {pin}->{output_name} when {condition}")
            rows[f"{prefix} {label} (ps)"] = (value * 1e3, "")
    return rows


def slowest_arc(output, pin, edge, slew, load_pf, where):
    """The timing group of pin with the longest delay of one output edge at the point."""
    ungated(output, "timing", pin, where)
    kind = "cell_rise" if edge == "rise" else "cell_fall"
    groups = [g for g in output.find("timing") if g.get("related_pin") == pin]
    # Prefer the group without `when` where two are equally slow.
    return max(groups, key=lambda g: (value_at(g, kind, slew, load_pf, where), g.get("when") is None))


def figures(library, path, name, inputs, output_pins, slew, load_pf):
    """Every figure of one cell: {label: (value, note)}, plus the slower `when` arcs."""
    where = f"{path}: cell {name}"
    cell = one(library, "cell", name, path)
    result = {"area (µm²)": (attribute(cell, "area", where), "")}
    # Match the kit cell's pins.
    if pins(cell, "input", where) != inputs:
        raise ComparisonError(f"{where}: inputs {', '.join(pins(cell, 'input', where))}, need {', '.join(inputs)}")
    if pins(cell, "output", where) != output_pins:
        raise ComparisonError(f"{where}: outputs {', '.join(pins(cell, 'output', where))}, "
                              f"need {', '.join(output_pins)}")
    # Read each pin's slowest arc at the point, its transition from the same arc.
    slower = []
    for output_name in output_pins:
        output = one(cell, "pin", output_name, where)
        for pin in inputs:
            for edge in ("rise", "fall"):
                timing = slowest_arc(output, pin, edge, slew, load_pf, f"{where} pin {output_name}")
                for label, kind in TABLES:
                    if label.endswith(edge):
                        value = value_at(timing, kind, slew, load_pf, f"{where} {pin}->{output_name}")
                        result[f"{pin}→{output_name} {label} (ps)"] = (value * 1e3, "")
                if timing.get("when") is not None:
                    slower.append(f"{name} {pin}→{output_name} {edge} when {timing.get('when')}")
            # Read each `when` group too; compare() keeps those all three Liberty files hold.
            result.update(when_rows(output, output_name, pin, slew, load_pf, f"{where} pin {output_name}"))
            # Read the energy of each output edge; pJ in these units.
            power = ungated(output, "internal_power", pin, f"{where} pin {output_name}")
            for label, kind in ENERGY:
                value = value_at(power, kind, slew, load_pf, f"{where} {pin}→{output_name}")
                result[f"{pin}→{output_name} {label} (fJ)"] = (value * 1e3, "")
    # Read pin capacitance and leakage.
    for pin in inputs:
        group = one(cell, "pin", pin, where)
        for edge in ("rise", "fall"):
            value = attribute(group, f"{edge}_capacitance", f"{where} pin {pin}")
            result[f"{pin} {edge} capacitance (fF)"] = (value * 1e3, "")
    result["leakage, cell (pW)"] = (attribute(cell, "cell_leakage_power", where), "")
    states = leakage_states(cell, where)
    result["leakage, mean of states (pW)"] = (sum(v for v, _ in states) / len(states), f"{len(states)} states")
    result["leakage, worst state (pW)"] = worst(states)
    return result, slower


def spread(char_value, kit_value):
    """True when the kit-by-char/ figure lies more than SPREAD from the kit's own."""
    return abs(char_value / kit_value - 1) > SPREAD


def compare(libraries, paths, pairs, slew, load_pf):
    """Rows (pair, label, ours, kit, kit by char/) and the slower `when` arcs of each input."""
    ours_lib, kit_lib, char_lib = libraries
    # Require one set of thresholds in all three.
    for key in THRESHOLDS:
        found = {str(p): thresholds(lib, p)[key] for lib, p in zip(libraries, paths)}
        if len(set(found.values())) != 1:
            raise ComparisonError(f"{key} differs: " + ", ".join(f"{p} {v:g}" for p, v in found.items()))
    rows, slower = [], []
    for ours_name, kit_name in pairs:
        # Take the pins from the kit cell.
        kit_cell = one(kit_lib, "cell", kit_name, paths[1])
        inputs = pins(kit_cell, "input", f"{paths[1]}: cell {kit_name}")
        outputs = pins(kit_cell, "output", f"{paths[1]}: cell {kit_name}")
        ours, ours_slower = figures(ours_lib, paths[0], ours_name, inputs, outputs, slew, load_pf)
        kit, kit_slower = figures(kit_lib, paths[1], kit_name, inputs, outputs, slew, load_pf)
        by_char, char_slower = figures(char_lib, paths[2], kit_name, inputs, outputs, slew, load_pf)
        slower += [("ours", t) for t in ours_slower] + [("kit", t) for t in kit_slower]
        slower += [("kit by char/", t) for t in char_slower]
        for label in ours:
            if label not in kit or label not in by_char:
                if " when " in label:
                    continue
                raise ComparisonError(f"{ours_name} / {kit_name}: no {label} in the kit's figures")
            rows.append({"pair": f"{ours_name} / {kit_name}", "kit_cell": kit_name, "label": label,
                         "ours": ours[label], "kit": kit[label], "char": by_char[label],
                         "ratio": ours[label][0] / kit[label][0],
                         "char_ratio": by_char[label][0] / kit[label][0]})
    return rows, slower


def shown(value, note):
    """A figure in four digits, and its note."""
    text = f"{value:.4g}"
    return f"{text} ({note})" if note else text


def corner_section(corner, rows, slower):
    """One corner's table and its notes."""
    lines = [f"## {corner['name']}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C", "",
             "| Cells (ours / kit) | Figure | Ours (a) | Kit (b) | a/b | Kit by char/ (c) | c/b |",
             "|---|---|---:|---:|---:|---:|---:|"]
    # Name each pair on its first row; bold c/b beyond SPREAD.
    pair = None
    for row in rows:
        name = row["pair"] if row["pair"] != pair else ""
        pair = row["pair"]
        ratio = f"{row['char_ratio']:.2f}"
        if spread(row["char"][0], row["kit"][0]):
            ratio = f"**{ratio}**"
        lines.append(f"| {name} | {row['label']} | {shown(*row['ours'])} | {shown(*row['kit'])} | "
                     f"{row['ratio']:.2f} | {shown(*row['char'])} | {ratio} |")
    # Name the spread figures and the slower `when` arcs.
    far = [f"{r['kit_cell']} {r['label'].rsplit(' (', 1)[0]}" for r in rows if spread(r["char"][0], r["kit"][0])]
    lines += ["", "Kit by char/ (c) differs from the kit's Liberty (b) by more than 10 % (bold c/b) in: "
              + ("; ".join(far) if far else "no figure") + "."]
    if slower:
        lines += ["", "The slowest arc at the common point is a `when` arc, not the one without `when`, in: "
                  + "; ".join(f"{source} {text}" for source, text in slower) + "."]
    return lines + [""]


def provenance(paths):
    """Short commit of HEAD, and whether the given paths differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", *map(str, paths)],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ComparisonError(f"git: {error}") from None
    if not head:
        raise ComparisonError("git rev-parse printed no commit")
    return f"{head} with local changes" if status else head


def relative(path, pdk):
    """A path inside the tree or the kit, as the reader would type it."""
    path = pathlib.Path(path).resolve()
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    if path.is_relative_to(pathlib.Path(pdk).resolve()):
        return "$PDK_ROOT/" + str(path.relative_to(pathlib.Path(pdk).resolve()))
    return str(path)


def report(options):
    cells, common = setup.cells(options.config)
    slew, load_pf = common["slew_ns"], common["load_pf"]
    all_corners = setup.corners()
    # Check the corners and pairs asked for.
    unknown = [c for c in options.corner if c not in all_corners]
    if unknown:
        raise ComparisonError(f"no corner {', '.join(unknown)} in the specification")
    # Pair each logic cell with inputs with the kit cell its set-up is `like`.
    default = [f"{c['name']}={c['like']}" for c in cells.values() if c["inputs"] and c["like"]]
    pairs = []
    for text in options.pair or default:
        ours, _, kit = text.partition("=")
        if not ours or not kit:
            raise ComparisonError(f"--pair {text!r}: write OURS=KIT")
        pairs.append((ours, kit))
    if not pairs:
        raise ComparisonError(f"no pair given, and no cell of {options.config} with inputs names its `like`")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    # Compare all three Liberty files of each corner.
    sections, ours_paths, kit_paths, char_paths = [], [], [], []
    for name in options.corner:
        paths = [pathlib.Path(p.format(corner=name, pdk=pdk)) for p in (options.ours, options.kit, options.kit_char)]
        libraries = [load(p) for p in paths]
        rows, slower = compare(libraries, paths, pairs, slew, load_pf)
        sections += corner_section(all_corners[name], rows, slower)
        ours_paths.append(paths[0])
        kit_paths.append(paths[1])
        char_paths.append(paths[2])
    ours_commit = provenance(ours_paths)
    char_commit = provenance([ROOT / "char"])
    listed = lambda paths: ", ".join(relative(p, pdk) for p in paths)  # noqa: E731
    lines = ["# Our cells beside the kit's", "",
             f"Generated by {COMMAND} from {listed(ours_paths)} of commit {ours_commit}; do not edit.",
             "", f"You compare each of our cells with the kit cell of the same function and drive, at input "
             f"transition {slew:g} ns and load {load_pf:g} pF ({relative(options.config, pdk)} [common]), by bilinear lookup in "
             f"each table:", "",
             "| Column | Source |", "|---|---|",
             f"| Ours (a) | {listed(ours_paths)} |",
             f"| Kit (b) | the kit's Liberty: {listed(kit_paths)} |",
             f"| Kit by char/ (c) | our characteriser (char/ of commit {char_commit}) on the kit cells' netlists "
             f"from `signoff extract`, areas from the kit's LEF: {listed(char_paths)} |",
             "", *sections,
             "Delays and transitions are those of each pin's slowest timing group at the point, for each output "
             "edge, as STA takes the worst; the transition comes from the same group. Rows that name a `when` "
             "are that group's own, where all three files hold a group with the same literals. In our Liberty (a, c) the "
             "group without `when` already holds, per table entry, the slowest side state; in the kit's Liberty "
             "(b) it can be faster than a `when` group. Capacitance is the pin's "
             "rise_capacitance and fall_capacitance; char/ writes the largest over side states. Internal energy "
             "is that of the pin's internal_power group without `when`, for a rising and a falling output. "
             "Leakage is "
             "cell_leakage_power, the mean of the leakage_power states (each state weighted alike) and the "
             "largest state, with its `when`; char/ counts the "
             "static power of the input sources as well as VDD's. In a/b and c/b, above 1 means larger than "
             "the kit's Liberty.", ""]
    # Write only when every figure was found.
    out = pathlib.Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    parser.add_argument("--ours", default=str(ROOT / "lib/wovix_{corner}.lib"))
    parser.add_argument("--kit", default=KIT_LIB)
    parser.add_argument("--kit-char", default=str(ROOT / "build/lib-kit/kit_reference_{corner}.lib"))
    parser.add_argument("--pair", action="append",
                        help="OURS=KIT; default: each cell of --config with inputs and its `like`")
    parser.add_argument("--config", default=str(ROOT / "char/cells.toml"), help="the common point")
    parser.add_argument("--out", default=str(ROOT / "reports/kit_comparison.md"))
    options = parser.parse_args(argv)
    try:
        options.corner = options.corner or list(setup.corners())
        report(options)
    except (ValueError, OSError) as error:
        print(f"kit_comparison: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
