#!/usr/bin/env python3
"""Decks bench"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import pex_view  # noqa: E402

CONFIG = ROOT / "signoff" / "wovix.toml"
DECK = ROOT / "decks" / "wovix.lvs"
# Every rule whose count the bench prints, with the figure's name.
FIGURES = {"WO.EXT": "unclassified"}


# Every kind of summary line the deck writes, by its first word.
LINES = {
    "input": r"input \S.*",
    "layers": r"layers \S.*",
    "join": r"join \S+ (NWell|substrate) with no tie -> \S+ \(bulk of \d+ (NMOS|PMOS)\)",
    "joins": r"joins \d+",
    "error": r"error \S.*",
    "WO.EXT": r"WO\.EXT \S+ \S.*",
    "compare": r"compare \S+ (match|mismatch) devices \d+ nets \d+(: \S.*)?",
    "cell": r"cell (\S+) status ([012]) WO\.EXT \d+",
    "count": r"count (\S+) (\d+)",
    "status": r"status [012]",
}


class BenchError(RuntimeError):
    pass


def read_summary(path, status):
    """Counts per rule and per cell from a deck summary; anything unread fails."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no summary {path}: {error.strerror}") from None
    if not lines or not re.fullmatch(r"status [012]", lines[-1]):
        raise BenchError(f"{path}: the last line is not the deck's status")
    if int(lines[-1].split()[1]) != status:
        raise BenchError(f"{path}: the summary says {lines[-1]} but the deck exited {status}")
    counts, cells, errors = {}, {}, []
    for number, line in enumerate(lines, 1):
        word = line.split(" ", 1)[0]
        match = re.fullmatch(LINES[word], line) if word in LINES else None
        if not match or (word == "status" and number != len(lines)):
            raise BenchError(f"{path}:{number}: cannot read the line '{line}'")
        if word == "count":
            if match.group(1) in counts:
                raise BenchError(f"{path}:{number}: a second count line for {match.group(1)}")
            counts[match.group(1)] = int(match.group(2))
        elif word == "cell":
            if match.group(1) in cells:
                raise BenchError(f"{path}:{number}: a second cell line for {match.group(1)}")
            cells[match.group(1)] = int(match.group(2))
        elif word == "error":
            errors.append(line)
    if status == 2:
        raise BenchError(f"{path}: the deck could not run: " + "; ".join(errors or ["no error line"]))
    for rule in FIGURES:
        if rule not in counts:
            raise BenchError(f"{path}: no count line for {rule}")
    if not cells:
        raise BenchError(f"{path}: no cell judged")
    return counts, cells


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([0-9]+[.]?[0-9]*(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise BenchError(f"{where}: {text} is not a number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def widths(path, cell):
    """Total W in um per model and L of one subcircuit's MOS devices."""
    try:
        circuits = pex_view.parse(pathlib.Path(path).read_text(), str(path))
    except (OSError, pex_view.NetlistError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    found = [circuit for circuit in circuits if circuit["name"].lower() == cell.lower()]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} .subckt {cell}, not one")
    totals = {}
    for number, line in found[0]["lines"]:
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        where = f"{path}:{number}"
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5 or "w" not in params or "l" not in params:
            raise BenchError(f"{where}: device {words[0]} is not d g s b model with w and l")
        model = nodes[4].lower()
        # Take w as the total over fingers, as the kit's model does (w/ng a finger); m repeats it.
        width = spice_number(params["w"], where) * 1e6 * spice_number(params.get("m", "1"), where)
        key = (model, round(spice_number(params["l"], where) * 1e6, 4))
        totals[key] = totals.get(key, 0.0) + width
    return totals


def check_netlist(deck_netlist, netlist, cell):
    """The decks' extraction of the bench's cell against signoff's netlist of it."""
    ours, theirs = widths(deck_netlist, cell), widths(netlist, cell)
    for key in sorted(set(ours) | set(theirs)):
        if abs(ours.get(key, 0.0) - theirs.get(key, 0.0)) > 0.001:
            raise BenchError(f"{cell}: the decks extract {ours.get(key, 0.0):.3f} um of {key[0]} L={key[1]} "
                             f"and {netlist} holds {theirs.get(key, 0.0):.3f} um")
    return ours


def run_deck(deck, inputs, work, name, topcell):
    """One deck run over the given GDS files."""
    folder = pathlib.Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    summary = folder / "summary.txt"
    # Remove a stale run's outputs
    for stale in (summary, folder / "netlist.cir"):
        if stale.exists():
            stale.unlink()
    command = ["klayout", "-b", "-r", str(deck), "-rd", "input=" + ",".join(map(str, inputs)),
               "-rd", f"topcell={topcell}", "-rd", f"report={folder / 'report.lyrdb'}",
               "-rd", f"summary={summary}", "-rd", f"netlist={folder / 'netlist.cir'}"]
    try:
        proc = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run klayout: {error.strerror}") from None
    (folder / "deck.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode not in (0, 1, 2):
        raise BenchError(f"the deck on {name} exited {proc.returncode}: {proc.stderr.strip()[-500:]}")
    return read_summary(summary, proc.returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--block", help="the routed block's GDS (default: [routed] gds)")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--netlist", help="signoff's netlist of the bench's cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "decks" / "bench"))
    args = parser.parse_args(argv)
    try:
        try:
            config = tomllib.loads(pathlib.Path(args.config).read_text())
            cells = config["library"]["cells"]
            block = args.block or str(ROOT / config["routed"]["gds"])
            bench_cell = [bench for bench in config["bench"] if bench["name"] == "decks"][0]["cell"]
        except (OSError, KeyError, IndexError, tomllib.TOMLDecodeError) as error:
            raise BenchError(f"cannot read the library and routed block of {args.config}: {error}") from None
        inputs = [pathlib.Path(args.gds_dir) / f"{cell}.gds" for cell in cells]
        totals = dict.fromkeys(FIGURES, 0)
        for name, files, topcell in (("cells", inputs, ",".join(cells)), ("block", [block], "all")):
            counts, judged = run_deck(args.deck, files, args.work, name, topcell)
            if name == "cells" and sorted(judged) != sorted(cells):
                raise BenchError(f"the deck judged {sorted(judged)}, not the library's {sorted(cells)}")
            for rule in FIGURES:
                totals[rule] += counts[rule]
            # Name each run's cells and statuses
            print(f"decks {name}: " + ", ".join(f"{cell} {status}" for cell, status in sorted(judged.items())))
        # Check the cells' GDS against the netlist signoff extracted from the .mag
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise BenchError("no netlist of the bench's cell: set SIGNOFF_NETLIST or give --netlist")
        totals_w = check_netlist(pathlib.Path(args.work) / "cells" / "netlist.cir", netlist, bench_cell)
        print(f"decks {bench_cell}: the same MOS widths as {netlist}: "
              + ", ".join(f"{model} L {length} W {width:.3f}" for (model, length), width in sorted(totals_w.items())))
        for rule, figure in FIGURES.items():
            print(f"{figure} = {totals[rule]}")
    except BenchError as error:
        print(f"decks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
