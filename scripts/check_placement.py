#!/usr/bin/env python3
"""Placed block check"""
import argparse
import os
import re
import sys

import lef_macros
import wovix_template

DEFAULT_LEF = os.path.join(wovix_template.ROOT, "lef", "wovix.lef")
# Orientations a cell may take in a row of each orientation.
ROW_ORIENTS = {"N": ("N", "FN"), "FS": ("FS", "S")}

ROW = re.compile(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)"
                 r"(?:\s+DO\s+(\d+)\s+BY\s+(\d+)(?:\s+STEP\s+(-?\d+)\s+(-?\d+))?)?\s*;$")
PLACEMENT = re.compile(r"\+\s*(PLACED|FIXED|COVER|UNPLACED)\b"
                       r"(?:\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\S+))?")


class DefError(ValueError):
    """The DEF or LEF cannot be read as written."""


def read_text(path):
    """The whole file at path."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise DefError(f"cannot read {path}: {e.strerror}")
    return text


def macro_sizes(path):
    """{macro: (width, height)} in um from a LEF."""
    text = read_text(path)
    return {name: lef_macros.size(name, block, path)
            for name, block in lef_macros.macros(text, path)}


def read_def(path):
    """(units, rows, components) of a DEF; rows and components as dicts."""
    text = read_text(path)
    # Drop comments
    text = re.sub(r"(^|\s)#.*$", "", text, flags=re.M)
    if not re.search(r"^END DESIGN\s*$", text, flags=re.M):
        raise DefError(f"{path} has no END DESIGN (truncated?)")
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)\s*;", text, flags=re.M)
    if units is None:
        raise DefError(f"{path} has no UNITS DISTANCE MICRONS")

    # Read the rows
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("ROW "):
            continue
        m = ROW.match(line.strip())
        if m is None:
            raise DefError(f"{path}:{number}: cannot read ROW: {line.strip()}")
        name, site, x, y, orient, do, by, step_x, _ = m.groups()
        if by is not None and int(by) != 1:
            raise DefError(f"{path}:{number}: ROW {name} is not one site high (BY {by})")
        count = int(do) if do is not None else 1
        step = int(step_x) if step_x is not None else 0
        rows.append(dict(name=name, site=site, x=int(x), y=int(y), orient=orient,
                         count=count, step=step, line=number))
    if not rows:
        raise DefError(f"{path} has no ROW")

    # Read the components
    section = re.search(r"^COMPONENTS (\d+)\s*;\s*$(.*?)^END COMPONENTS\s*$", text,
                        flags=re.S | re.M)
    if section is None:
        raise DefError(f"{path} has no COMPONENTS section ending in END COMPONENTS")
    components = []
    for statement in section.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        words = statement.split()
        if words[0] != "-" or len(words) < 3:
            raise DefError(f"{path}: cannot read COMPONENT: {statement}")
        m = PLACEMENT.search(statement)
        status, x, y, orient = m.groups() if m else ("none", None, None, None)
        if status in ("PLACED", "FIXED", "COVER") and x is None:
            raise DefError(f"{path}: COMPONENT {words[1]} has {status} without a location")
        components.append(dict(name=words[1], master=words[2], status=status,
                               x=None if x is None else int(x),
                               y=None if y is None else int(y), orient=orient))
    if len(components) != int(section.group(1)):
        raise DefError(f"{path}: COMPONENTS says {section.group(1)}, "
                       f"the section holds {len(components)}")
    return int(units.group(1)), rows, components


def check(path, template, sizes):
    """(problems, summary) of the placed DEF at path."""
    units, rows, components = read_def(path)
    site = template["site"]["name"]
    site_width = round(template["site"]["width"] * units)
    height = round(template["row"]["height"] * units)
    tap = template["taps"]["tap_cell"]
    fill = template["taps"]["fill_cell"]
    problems = []

    # Check the rows
    rows.sort(key=lambda r: r["y"])
    for row in rows:
        if row["site"] != site:
            problems.append(f"ROW {row['name']} is on site {row['site']}, not {site}")
        if row["orient"] not in ROW_ORIENTS:
            problems.append(f"ROW {row['name']} has orientation {row['orient']}, "
                            f"not N or FS")
        if row["count"] > 1 and row["step"] != site_width:
            problems.append(f"ROW {row['name']} steps {row['step']}, not one site "
                            f"({site_width})")
    if len(rows) < 2:
        problems.append(f"{len(rows)} ROW: rows of both orientations are needed")
    for below, above in zip(rows, rows[1:]):
        if above["orient"] == below["orient"]:
            problems.append(f"ROW {below['name']} and ROW {above['name']} are both "
                            f"{above['orient']}: rows must alternate N and FS")
        if above["y"] != below["y"] + height:
            problems.append(f"ROW {above['name']} at y {above['y']} is not on ROW "
                            f"{below['name']} (y {below['y']} + row height {height})")

    # Check each component
    row_at = {r["y"]: r for r in rows}
    covered = {r["name"]: [0] * r["count"] for r in rows}
    netlist_orients = set()
    tap_rows = set()
    count = {"cells": 0, "taps": 0, "fillers": 0}
    for c in components:
        label = f"COMPONENT {c['name']} ({c['master']})"
        if c["status"] not in ("PLACED", "FIXED"):
            problems.append(f"{label} is {c['status'] if c['status'] != 'none' else 'not placed'}"
                            f", not PLACED or FIXED")
            continue
        if c["master"] not in sizes:
            problems.append(f"{label}: no MACRO {c['master']} in the LEF")
            continue
        width, cell_height = (round(v * units) for v in sizes[c["master"]])
        if cell_height != height:
            problems.append(f"{label} is {cell_height} high, not one row ({height})")
            continue
        row = row_at.get(c["y"])
        if row is None:
            problems.append(f"{label} at y {c['y']} sits on no ROW")
            continue
        if c["orient"] not in ROW_ORIENTS.get(row["orient"], ()):
            problems.append(f"{label} is {c['orient']} in ROW {row['name']} "
                            f"({row['orient']})")
        first, rest = divmod(c["x"] - row["x"], site_width)
        sites = width // site_width
        if rest or width % site_width or first < 0 or first + sites > row["count"]:
            problems.append(f"{label} at x {c['x']} is off the sites of ROW {row['name']}")
            continue
        for s in range(first, first + sites):
            covered[row["name"]][s] += 1
        if c["master"] == tap:
            tap_rows.add(row["name"])
            count["taps"] += 1
        elif c["master"] == fill:
            count["fillers"] += 1
        else:
            netlist_orients.add(row["orient"])
            count["cells"] += 1

    # Check the rows are full
    for row in rows:
        sites = covered[row["name"]]
        empty = [i for i, n in enumerate(sites) if n == 0]
        double = [i for i, n in enumerate(sites) if n > 1]
        if empty:
            problems.append(f"ROW {row['name']}: {len(empty)} site(s) empty, first at x "
                            f"{row['x'] + empty[0] * site_width}")
        if double:
            problems.append(f"ROW {row['name']}: {len(double)} site(s) overlapped, first "
                            f"at x {row['x'] + double[0] * site_width}")
        if row["name"] not in tap_rows:
            problems.append(f"ROW {row['name']} holds no {tap}")
    for orient in ("N", "FS"):
        if orient not in netlist_orients:
            problems.append(f"no cell of the netlist sits in an {orient} row")

    summary = (f"{len(rows)} rows, {count['cells']} cells, {count['taps']} {tap}, "
               f"{count['fillers']} {fill}")
    return problems, summary


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("-t", "--template", default=None)
    ap.add_argument("-l", "--lef", default=DEFAULT_LEF)
    ap.add_argument("def_file")
    a = ap.parse_args(argv)
    try:
        template = wovix_template.load(a.template)
        problems, summary = check(a.def_file, template, macro_sizes(a.lef))
    except (wovix_template.TemplateError, DefError, lef_macros.LefError) as e:
        print(f"check_placement: {e}", file=sys.stderr)
        return 1
    except KeyError as e:
        print(f"check_placement: the template has no key {e}", file=sys.stderr)
        return 1
    for p in problems:
        print(f"check_placement: {a.def_file}: {p}", file=sys.stderr)
    if problems:
        return 1
    print(f"check_placement: {a.def_file}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
