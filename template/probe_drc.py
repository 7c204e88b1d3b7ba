#!/usr/bin/env python3
"""Probe each Wovix template value with the kit's own KLayout DRC.

For every template value this builds a small layout AT the value, which must be
clean for the rules in question, and one JUST PAST it (one grid step on the
failing side), which must be flagged by the named rule.  Two rows of built cells
(wo_inv_1 with wo_tap) check the tap spacing against the kit's latch-up rules.

Layouts and DRC runs go to build/probe/; the Markdown report goes to
doc/template_probe.md.  Every template number is read from
template/wovix_template.json; the kit's own rule values (device geometry,
latch-up distance) are read from the kit's DRC rule JSON.

Run with $PYTHON_EXE (needs klayout.db):  make probe
Exit status: 0 when every expectation is met; 1 when an expectation is not met,
a DRC run fails or writes no report, or a report cannot be parsed.
"""

import argparse
import collections
import concurrent.futures
import datetime
import json
import math
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import wovix_template as wt  # noqa: E402

DEFAULT_REPORT = os.path.join(ROOT, "doc", "template_probe.md")
DEFAULT_RUN_DIR = os.path.join(ROOT, "build", "probe")
GDS_DIR = os.path.join(ROOT, "build", "gds")

# Kit GDS layer numbers (layer, datatype).
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# Length of the row with taps only at its ends (um, rounded up to whole sites).
BAD_ROW_LENGTH = 44.0
# The project's tap distance rule WO.LU.1 (um); not built yet, not in the template.
WO_LU_1 = 10.0

# run_drc.py option sets.  NW.c, NW.d, pSD.c, pSD.i, pSD.j and LU.a exist only in
# the kit's sg13g2_maximal.drc, which run_drc.py runs only without --table; M1.b is
# in table metal1 of ihp-sg13g2.drc; LU.b is in table latchup, run with the FEOL
# tables.  "report" is the suffix of the .lyrdb file run_drc.py leaves in --run_dir.
DECK_MODES = {
    "maximal": {
        "flags": ["--no_density", "--no_feol", "--no_beol", "--no_offgrid",
                  "--no_angle"],
        "report": "full",
        "about": "sg13g2_maximal.drc (all its rules) + ihp-sg13g2.drc with "
                 "FEOL and BEOL tables off (forbidden and pin tables only)",
    },
    "metal1": {
        "flags": ["--no_density", "--table=metal1"],
        "report": "metal1",
        "about": "ihp-sg13g2.drc table metal1 only",
    },
    "latchup": {
        "flags": ["--no_density", "--no_beol", "--no_offgrid", "--no_angle"],
        "report": "full",
        "about": "sg13g2_maximal.drc (LU.a) + ihp-sg13g2.drc FEOL tables "
                 "(latchup table: LU.b)",
    },
}


class ReportError(Exception):
    """A DRC run did not run, wrote no report, or its report cannot be used."""


# ---------------------------------------------------------------------------
# Marker database reading and expectations (no DRC, no klayout needed).
# ---------------------------------------------------------------------------

def _split_category_path(text):
    """Split a .lyrdb category reference ('NW.c' or plain or 'a'.'b') into names."""
    names = []
    i, n = 0, len(text)
    while i < n:
        if text[i] == "'":
            j = i + 1
            buf = []
            while j < n and text[j] != "'":
                if text[j] == "\\" and j + 1 < n:
                    j += 1
                buf.append(text[j])
                j += 1
            if j >= n:
                raise ValueError("unterminated quote in %r" % text)
            names.append("".join(buf))
            i = j + 1
        else:
            j = text.find(".", i)
            if j < 0:
                j = n
            names.append(text[i:j])
            i = j
        if i < n:
            if text[i] != ".":
                raise ValueError("bad category reference %r" % text)
            i += 1
    return names


def _declared_categories(node, prefix, out):
    """Collect full names of <category> elements under node (nested by '.')."""
    for cat in node.findall("category"):
        name = (cat.findtext("name") or "").strip()
        if not name:
            raise ReportError("a category has no name")
        full = prefix + [name]
        out.add(".".join(full))
        sub = cat.find("categories")
        if sub is not None:
            _declared_categories(sub, full, out)


def read_lyrdb(path):
    """Read a KLayout .lyrdb marker database.

    Returns (declared, counts): the set of rule names the database declares and
    a dict rule name -> number of markers.  Raises ReportError when the file is
    missing, empty, not XML, not a marker database, or names an undeclared rule.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise ReportError("%s: no report written" % path)
    if os.path.getsize(path) == 0:
        raise ReportError("%s: report is empty" % path)
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ReportError("%s: not a readable XML report: %s" % (path, e)) from None
    if root.tag != "report-database":
        raise ReportError("%s: root element is <%s>, not <report-database>"
                          % (path, root.tag))
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        raise ReportError("%s: no <categories> or <items> element" % path)
    declared = set()
    _declared_categories(cats, [], declared)
    counts = collections.Counter()
    for item in items.findall("item"):
        ref = (item.findtext("category") or "").strip()
        if not ref:
            raise ReportError("%s: a marker has no rule name" % path)
        try:
            name = ".".join(_split_category_path(ref))
        except ValueError as e:
            raise ReportError("%s: %s" % (path, e)) from None
        if name not in declared:
            raise ReportError("%s: a marker names rule %s, which the report does "
                              "not declare" % (path, name))
        counts[name] += 1
    return declared, dict(counts)


def expectation_met(kind, rules, counts):
    """kind "at": none of rules has markers; kind "past": at least one has."""
    if kind == "at":
        return all(counts.get(r, 0) == 0 for r in rules)
    if kind == "past":
        return any(counts.get(r, 0) > 0 for r in rules)
    raise ValueError("kind must be 'at' or 'past', got %r" % (kind,))


def evaluate(kind, rules, lyrdb_path):
    """Read lyrdb_path and judge one expectation.

    Returns (met, counts).  Raises ReportError when the report cannot be used or
    does not declare one of rules (the deck did not check it, so it proves nothing).
    """
    declared, counts = read_lyrdb(lyrdb_path)
    missing = [r for r in rules if r not in declared]
    if missing:
        raise ReportError("%s: rule(s) %s not checked in this run"
                          % (lyrdb_path, ", ".join(missing)))
    return expectation_met(kind, rules, counts), counts


def format_counts(counts):
    """'NW.c 1, LU.a 2' in rule-name order, or 'none'."""
    if not counts:
        return "none"
    return ", ".join("%s %d" % (r, counts[r]) for r in sorted(counts))


# ---------------------------------------------------------------------------
# Kit data.
# ---------------------------------------------------------------------------

def kit_paths(t):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_dir = os.path.join(pdk_root, t["kit"])
    drc_dir = os.path.join(kit_dir, "libs.tech", "klayout", "tech", "drc")
    return kit_dir, drc_dir, os.path.join(drc_dir, "run_drc.py")


def kit_drc_rules(drc_dir):
    """The rule values the kit deck uses: tech JSON, then the deck's defaults
    on top (the order ihp-sg13g2.drc merges them in)."""
    tech = os.path.normpath(os.path.join(
        drc_dir, "..", "..", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json"))
    default = os.path.join(drc_dir, "rule_decks", "sg13g2_tech_default.json")
    rules = {}
    for path in (tech, default):
        if os.path.isfile(path):
            with open(path, encoding="utf-8") as fh:
                rules.update(json.load(fh).get("drc_rules", {}))
    if not rules:
        raise ReportError("no kit DRC rule JSON found under %s" % drc_dir)
    return rules


def klayout_version():
    try:
        out = subprocess.run(["klayout", "-b", "-v"], capture_output=True,
                             text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    return out or "unknown"


# ---------------------------------------------------------------------------
# Probe geometry.
# ---------------------------------------------------------------------------

def _snap(v, grid):
    return round(round(v / grid) * grid, 6)


def _snap_up(v, grid):
    return round(math.ceil(v / grid - 1e-6) * grid, 6)


def base_params(t, kit):
    """Template geometry of a probe cell, every number from the template or kit."""
    site = t["site"]["width"]
    l = t["devices"]["l"]
    act_c = kit["Act_c"]
    activ_side = t["placement"]["activ_side_min"]
    dev_w = _snap(2 * act_c + l, t["grid"])
    width = math.ceil((dev_w + 2 * activ_side) / site - 1e-9) * site
    # NMOS probe: the narrowest Activ that meets Act.a, Act.d (Activ area) and
    # Gat.e (GatPoly area, gate with end caps).
    nmos_w = _snap_up(max(kit["Act_a"], kit["Act_d"] / dev_w,
                          kit["Gat_e"] / l - 2 * kit["Gat_c"]), t["grid"])
    via = t["via1_landing"]
    return {
        "grid": t["grid"],
        "height": t["row"]["height"],
        "width": round(width, 6),
        "l": l,
        "act_c": act_c,
        "gat_c": kit["Gat_c"],
        "nmos_w": nmos_w,
        "activ_side": activ_side,
        "nw_y_low": t["nwell"]["y_low"],
        "nw_over_top": t["nwell"]["overhang_top"],
        "nw_over_side": t["nwell"]["overhang_side"],
        "psd_y_low": t["psd"]["y_low"],
        "psd_over_side": t["psd"]["overhang_side"],
        "nmos_top": t["placement"]["nmos_activ_top_max"],
        "pmos_bottom": t["placement"]["pmos_activ_bottom_min"],
        "pmos_top": t["placement"]["pmos_activ_top_max"],
        "rail_w": t["rails"]["width"],
        "m1_pitch": t["row"]["m1_pitch"],
        "pad_w": round(via["cut"] + 2 * via["m1_endcap"], 6),
        "pad_h": round(via["cut"] + 2 * via["m1_enclosure"], 6),
        "pad_x": wt.m2_x(t, width)[0],
    }


def _box(db, ly, cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def _wells(db, ly, cell, p):
    """NWell and pSD strip of the template, as in every cell."""
    w, h = p["width"], p["height"]
    _box(db, ly, cell, "NWell", -p["nw_over_side"], p["nw_y_low"],
         w + p["nw_over_side"], h + p["nw_over_top"])
    _box(db, ly, cell, "pSD", -p["psd_over_side"], p["psd_y_low"],
         w + p["psd_over_side"], h)


def _mos(db, ly, cell, p, y_bottom, y_top):
    """One transistor: Activ from activ_side, GatPoly of length l across it."""
    x0 = p["activ_side"]
    _box(db, ly, cell, "Activ", x0, y_bottom, x0 + 2 * p["act_c"] + p["l"], y_top)
    xg = x0 + p["act_c"]
    _box(db, ly, cell, "GatPoly", xg, y_bottom - p["gat_c"], xg + p["l"],
         y_top + p["gat_c"])


def build_cell(kind, p, name, path):
    """Write a one-cell GDS: kind is "pmos", "nmos" or "rails"."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(name)
    _box(db, ly, cell, "prBoundary", 0, 0, p["width"], p["height"])
    if kind == "pmos":
        _wells(db, ly, cell, p)
        _mos(db, ly, cell, p, p["pmos_bottom"], p["pmos_top"])
    elif kind == "nmos":
        _wells(db, ly, cell, p)
        _mos(db, ly, cell, p, p["nmos_top"] - p["nmos_w"], p["nmos_top"])
    elif kind == "rails":
        hw = p["rail_w"] / 2
        _box(db, ly, cell, "Metal1", 0, -hw, p["width"], hw)
        _box(db, ly, cell, "Metal1", 0, p["height"] - hw, p["width"], p["height"] + hw)
        y, x = p["m1_pitch"], p["pad_x"]
        _box(db, ly, cell, "Metal1", x - p["pad_w"] / 2, y - p["pad_h"] / 2,
             x + p["pad_w"] / 2, y + p["pad_h"] / 2)
    else:
        raise ValueError(kind)
    ly.write(path)


def _row_plan(n_sites, tap_sites, inv_sites, tap_at):
    """Cells of a row of n_sites: taps at the site positions tap_at and at the
    end; wo_inv_1 in between, wo_fill_1 for leftover sites.  (name, site) list."""
    taps = sorted(set(tap_at) | {n_sites - tap_sites})
    plan = []
    pos = 0
    for tap in taps:
        if tap < pos:
            raise ReportError("row of %d sites: taps at %s overlap" % (n_sites, taps))
        while pos + inv_sites <= tap:
            plan.append(("inv", pos))
            pos += inv_sites
        while pos < tap:
            plan.append(("fill", pos))
            pos += 1
        plan.append(("tap", tap))
        pos = tap + tap_sites
    return plan


def build_row(t, name, path, tap_pitch_sites):
    """Write a row of built cells; tap_pitch_sites None: taps only at the ends."""
    import klayout.db as db
    site, height = t["site"]["width"], t["row"]["height"]
    ly = db.Layout()
    ly.dbu = 0.001
    cells, widths = {}, {}
    for key, cname in (("inv", "wo_inv_1"), ("tap", t["taps"]["tap_cell"]),
                       ("fill", t["taps"]["fill_cell"])):
        gds = os.path.join(GDS_DIR, cname + ".gds")
        if not os.path.isfile(gds):
            raise ReportError("%s is missing (make views builds it)" % gds)
        ly.read(gds)
        cell = ly.cell(cname)
        if cell is None:
            raise ReportError("%s has no cell %s" % (gds, cname))
        bnd = db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS["prBoundary"])))
        w = bnd.bbox().width() * ly.dbu
        if bnd.is_empty() or not wt.cell_width_ok(w, t):
            raise ReportError("%s: prBoundary width %s is not whole sites" % (gds, w))
        cells[key], widths[key] = cell, int(round(w / site))
    if widths["fill"] != 1:
        raise ReportError("fill cell is %d sites, expected 1" % widths["fill"])
    n_sites = math.ceil(BAD_ROW_LENGTH / site - 1e-9)
    tap_at = [0]
    if tap_pitch_sites:
        tap_at = list(range(0, n_sites - widths["tap"], tap_pitch_sites))
    plan = _row_plan(n_sites, widths["tap"], widths["inv"], tap_at)
    top = ly.create_cell(name)
    for key, pos in plan:
        top.insert(db.DCellInstArray(cells[key].cell_index(),
                                     db.DTrans(pos * site, 0)))
    top.shapes(ly.layer(*LAYERS["prBoundary"])).insert(
        db.DBox(0, 0, n_sites * site, height))
    ly.write(path)
    taps = [pos * site for key, pos in plan if key == "tap"]
    return n_sites * site, taps


# ---------------------------------------------------------------------------
# Probe list.
# ---------------------------------------------------------------------------

Probe = collections.namedtuple("Probe", "name layout mode")
GOOD_ROW = "row_taps_%d"
Check = collections.namedtuple(
    "Check", "value kind shown rules probe measure")


def _fmt(v):
    """A length as the template writes it; -0 shows as 0."""
    return wt._fmt(round(v, 6) + 0.0)


def _tag(v):
    return _fmt(v).replace(".", "p").replace("-", "m")


# Template values probed: (template key, probe kind, param, step in grid units
# toward the failing side, rules, measure(p) -> (what, distance, rule name)).
VALUES = [
    ("nwell.y_low (PMOS side)", "pmos", "nw_y_low", +1, ["NW.c"],
     lambda p: ("NWell enclosure of PMOS Activ (bottom at %s)" % _fmt(p["pmos_bottom"]),
                p["pmos_bottom"] - p["nw_y_low"], "NW.c")),
    ("nwell.y_low (NMOS side)", "nmos", "nw_y_low", -1, ["NW.d"],
     lambda p: ("NWell space to NMOS Activ (top at %s)" % _fmt(p["nmos_top"]),
                p["nw_y_low"] - p["nmos_top"], "NW.d")),
    ("psd.y_low", "nmos", "psd_y_low", None, ["pSD.j"],
     lambda p: ("pSD space to NFET gate (top at %s)" % _fmt(p["nmos_top"]),
                p["psd_y_low"] - p["nmos_top"], "pSD.j")),
    ("nwell.overhang_top", "pmos", "nw_over_top", -1, ["NW.c"],
     lambda p: ("NWell enclosure of PMOS Activ (top at %s)" % _fmt(p["pmos_top"]),
                p["height"] + p["nw_over_top"] - p["pmos_top"], "NW.c")),
    ("placement.pmos_activ_top_max", "pmos", "pmos_top", +1, ["pSD.i"],
     lambda p: ("pSD (to %s) enclosure of PFET gate" % _fmt(p["height"]),
                p["height"] - p["pmos_top"], "pSD.i")),
    ("nwell.overhang_side", "pmos", "nw_over_side", -1, ["NW.c"],
     lambda p: ("NWell enclosure of PMOS Activ (%s from the side)" % _fmt(p["activ_side"]),
                p["nw_over_side"] + p["activ_side"], "NW.c")),
    ("psd.overhang_side", "pmos", "psd_over_side", -1, ["pSD.c"],
     lambda p: ("pSD enclosure of PMOS Activ (%s from the side)" % _fmt(p["activ_side"]),
                p["psd_over_side"] + p["activ_side"], "pSD.c")),
    ("rails.width", "rails", "rail_w", +2, ["M1.b"],
     lambda p: ("Metal1 space, rail to Via1 pad %sx%s at y=%s"
                % (_fmt(p["pad_w"]), _fmt(p["pad_h"]), _fmt(p["m1_pitch"])),
                p["m1_pitch"] - p["pad_h"] / 2 - p["rail_w"] / 2, "M1.b")),
]

MODE_OF = {"pmos": "maximal", "nmos": "maximal", "rails": "metal1"}


def plan_probes(t, kit):
    """Return (probes by name, checks, params by probe name)."""
    base = base_params(t, kit)
    grid = t["grid"]
    probes, params, checks = {}, {}, []

    def add(kind, p, name):
        if name not in probes:
            probes[name] = Probe(name, kind, MODE_OF[kind])
            params[name] = p
        return name

    for key, kind, param, step, rules, measure in VALUES:
        at_name = add(kind, base, "%s_template" % kind)
        checks.append(Check(key, "at", base[param], rules, at_name, measure))
        if step is None:
            # pSD.j: the rule bound is nmos_top + pSD.j; one grid step below it.
            past = _snap(base["nmos_top"] + t["kit_rules"]["pSD.j"] - grid, grid)
        else:
            past = _snap(base[param] + step * grid, grid)
        p = dict(base)
        p[param] = past
        name = add(kind, p, "%s_%s_%s" % (kind, param, _tag(past)))
        checks.append(Check(key, "past", past, rules, name, measure))

    tap_pitch = int(math.floor(2 * t["taps"]["d_tap"] / t["site"]["width"] + 1e-9))
    for name, pitch, kind in ((GOOD_ROW % (2 * t["taps"]["d_tap"]), tap_pitch, "at"),
                              ("row_taps_ends", None, "past")):
        probes[name] = Probe(name, "row", "latchup")
        params[name] = {"tap_pitch_sites": pitch}
        checks.append(Check("taps.d_tap", kind, pitch, ["LU.a", "LU.b"], name, None))
    return probes, checks, params


# ---------------------------------------------------------------------------
# Running the kit's DRC.
# ---------------------------------------------------------------------------

def drc_command(run_drc, gds, top, run_dir, mode):
    return ([sys.executable, run_drc, "--path=" + gds, "--topcell=" + top,
             "--run_dir=" + run_dir, "--mp=1", "--density_thr=1"]
            + DECK_MODES[mode]["flags"])


def expected_report(gds, top, run_dir, mode):
    stem = os.path.splitext(os.path.basename(gds))[0]
    return os.path.join(run_dir, "%s_%s_%s.lyrdb" % (stem, top, DECK_MODES[mode]["report"]))


def run_drc_probe(run_drc, gds, top, run_dir, mode, timeout=900):
    """Run the kit's run_drc.py on one probe; return (lyrdb path, seconds).

    Raises ReportError when it does not run to its end: exit status other than
    0 (clean) or 1 (violations), a Python traceback, or no report written.
    """
    cmd = drc_command(run_drc, gds, top, run_dir, mode)
    # A fresh run_dir: no report of an earlier run can stand in for this one.
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(os.path.dirname(run_dir), exist_ok=True)
    log = os.path.join(os.path.dirname(run_dir), "run_drc.log")
    t0 = time.time()
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout,
                              cwd=os.path.dirname(run_dir))
    except subprocess.TimeoutExpired:
        raise ReportError("%s: run_drc.py timed out after %d s" % (top, timeout)) from None
    except OSError as e:
        raise ReportError("%s: run_drc.py did not start: %s" % (top, e)) from None
    secs = time.time() - t0
    with open(log, "w", encoding="utf-8") as fh:
        fh.write("$ %s\n%s\n%s" % (" ".join(cmd), proc.stdout, proc.stderr))
    if proc.returncode not in (0, 1):
        raise ReportError("%s: run_drc.py exited %d (see %s)" % (top, proc.returncode, log))
    if "Traceback" in proc.stdout or "Traceback" in proc.stderr:
        raise ReportError("%s: run_drc.py raised an exception (see %s)" % (top, log))
    report = expected_report(gds, top, run_dir, mode)
    if not os.path.isfile(report):
        raise ReportError("%s: run_drc.py wrote no report %s (see %s)" % (top, report, log))
    _, counts = read_lyrdb(report)
    if (proc.returncode == 1) != bool(counts):
        raise ReportError("%s: run_drc.py exit %d does not match the report (%s)"
                          % (top, proc.returncode, format_counts(counts)))
    return report, secs


def build_probe(t, probe, p, run_root):
    """Write one probe's GDS to a fresh run_root/NAME/; return (gds, row info)."""
    folder = os.path.join(run_root, probe.name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    gds = os.path.join(folder, probe.name + ".gds")
    info = {}
    if probe.layout == "row":
        length, taps = build_row(t, probe.name, gds, p["tap_pitch_sites"])
        info = {"length": length, "taps": taps}
    else:
        build_cell(probe.layout, p, probe.name, gds)
    return gds, info


# ---------------------------------------------------------------------------
# Report.
# ---------------------------------------------------------------------------

def write_report(path, ctx, rows, row_info, errors, wall):
    t, kit = ctx["t"], ctx["kit"]
    site = t["site"]["width"]
    d_tap = t["taps"]["d_tap"]
    lines = [
        "# Template probe: the kit's DRC on each template value",
        "",
        "Generated by `template/probe_drc.py`; do not edit by hand.",
        "Command: `%s` (what `make probe` runs); date: %s; kit: `%s` (%s), "
        "deck `run_drc.py`, %s."
        % (ctx["command"], ctx["date"], t["kit"], ctx["kit_dir"], ctx["klayout"]),
        "",
        "Each template value (from `template/wovix_template.json`) is drawn in a "
        "probe cell AT the value, which must be clean for the rules in question, "
        "and JUST PAST it (one %s um grid step on the failing side), which the "
        "named rule must flag. A probe cell is one device (or the rails and one "
        "Via1 landing pad) with the template's NWell and pSD strip, a prBoundary "
        "of %s x %s um, and is the top cell. The AT probes of one device kind are "
        "the same layout, run once." % (_fmt(t["grid"]), _fmt(ctx["width"]),
                                        _fmt(t["row"]["height"])),
        "",
        "Deck runs (`run_drc.py --mp=1 --density_thr=1` plus):",
        "",
    ]
    for mode, m in DECK_MODES.items():
        lines.append("- `%s` (%s): %s" % (" ".join(m["flags"]), mode, m["about"]))
    lines += [
        "",
        "NW.c, NW.d, pSD.c, pSD.i, pSD.j and LU.a are only in the kit's "
        "`sg13g2_maximal.drc` (the \"extra rules\"), which `run_drc.py` runs only "
        "when no `--table` is given and `--disable_extra_rules` is not; no table "
        "name selects them.",
        "",
        "| Template value | Probe | Value (um) | Measured: distance vs rule | Rules in question | Kit deck reported | Expectation |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += rows
    lines.append("")
    lines.append("Notes:")
    lines.append("")
    p = ctx["base"]
    kr = t["kit_rules"]
    lines.append(
        "- The reported column lists every marker of the run. LU.a in a PMOS probe "
        "marks a lone PMOS with no NWell tie within %s um; it is not a rule in "
        "question there (the rows test it). The NMOS probe's Activ is %s um wide, "
        "the narrowest that meets Act.a, Act.d and Gat.e; the PMOS Activ spans "
        "the whole PMOS band %s to %s." % (_fmt(kit["LU_a"]), _fmt(p["nmos_w"]),
                                         _fmt(p["pmos_bottom"]), _fmt(p["pmos_top"])))
    lines.append(
        "- placement.pmos_activ_top_max is bound twice: pSD.i against the strip's "
        "top at the row edge (%s - %s = %s) and NW.c against the NWell top "
        "(%s + %s - %s = %s), so the JUST PAST probe may show both."
        % (_fmt(p["height"]), _fmt(p["pmos_top"]), _fmt(round(p["height"] - p["pmos_top"], 6)),
           _fmt(p["height"]), _fmt(p["nw_over_top"]), _fmt(p["pmos_top"]),
           _fmt(round(p["height"] + p["nw_over_top"] - p["pmos_top"], 6))))
    lines.append(
        "- psd.y_low: the pSD.j bound is NMOS Activ top + pSD.j = %s (the template "
        "value %s leaves %s); the JUST PAST probe is one grid step below that "
        "bound, not below the template value."
        % (_fmt(p["nmos_top"] + kr["pSD.j"]), _fmt(p["psd_y_low"]),
           _fmt(round(p["psd_y_low"] - p["nmos_top"] - kr["pSD.j"], 6))))
    lines.append(
        "- nwell.y_low: PMOS Activ bottom - NMOS Activ top = %s - %s = %s against "
        "NW.c + NW.d = %s + %s: the NWell edge has %s um to spare."
        % (_fmt(p["pmos_bottom"]), _fmt(p["nmos_top"]),
           _fmt(round(p["pmos_bottom"] - p["nmos_top"], 6)),
           _fmt(kr["NW.c"]), _fmt(kr["NW.d"]),
           _fmt(round(p["pmos_bottom"] - p["nmos_top"] - kr["NW.c"] - kr["NW.d"], 6))))
    lines.append(
        "- rails.width: a rail is centred on the row edge, so one grid step of its "
        "edge is two grid steps of its width.")
    for name, info in row_info.items():
        lines.append(
            "- %s: %s um of wo_inv_1 (wo_fill_1 in leftover sites), wo_tap at x = %s."
            % (name, _fmt(info["length"]), ", ".join(_fmt(x) for x in info["taps"])))
    lines.append(
        "- taps.d_tap = %d comes from the project's %s um tap rule WO.LU.1 (not "
        "built yet): taps every 2 x D_tap = %s um (%d whole sites = %s um) keep "
        "every device within D_tap of a tap. This run shows the kit's own "
        "latch-up rules (LU.a %s um, LU.b %s um) are met with room by that row "
        "and flag a row with taps only at its ends."
        % (d_tap, _fmt(WO_LU_1), _fmt(2 * d_tap), ctx["tap_pitch"],
           _fmt(ctx["tap_pitch"] * site), _fmt(kit["LU_a"]), _fmt(kit["LU_b"])))
    if ctx["rule_mismatch"]:
        lines.append("- Template kit_rules that differ from the kit's rule JSON: %s."
                     % ", ".join(ctx["rule_mismatch"]))
    else:
        lines.append("- The template's kit_rules match the kit's rule JSON.")
    lines.append("")
    if errors:
        lines.append("Errors (a run that cannot run is never a pass):")
        lines.append("")
        lines += ["- %s" % e for e in errors]
        lines.append("")
    lines.append("Result: %s. Wall clock %.0f s, %d DRC runs, %d in parallel."
                 % (ctx["verdict"], wall, ctx["runs"], ctx["jobs"]))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Main.
# ---------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", "--output", default=DEFAULT_REPORT,
                    help="Markdown report (default doc/template_probe.md)")
    ap.add_argument("--run-dir", default=DEFAULT_RUN_DIR,
                    help="folder for probe layouts and DRC runs (default build/probe)")
    ap.add_argument("-j", "--jobs", type=int, default=2,
                    help="DRC runs in parallel (default 2)")
    args = ap.parse_args(argv)

    wall0 = time.time()
    try:
        t = wt.load()
        kit_dir, drc_dir, run_drc = kit_paths(t)
        if not os.path.isfile(run_drc):
            raise ReportError("kit DRC %s not found" % run_drc)
        kit = kit_drc_rules(drc_dir)
    except (wt.TemplateError, ReportError, OSError, ValueError) as e:
        sys.stderr.write("probe_drc: %s\n" % e)
        return 1
    mismatch = []
    for rule, v in sorted(t["kit_rules"].items()):
        k = rule.replace(".", "_")
        if k in kit and abs(kit[k] - v) > wt.EPS:
            mismatch.append("%s template %s, kit %s" % (rule, _fmt(v), _fmt(kit[k])))

    probes, checks, params = plan_probes(t, kit)
    run_root = os.path.abspath(args.run_dir)
    os.makedirs(run_root, exist_ok=True)

    results, errors, row_info, gds = {}, [], {}, {}
    for pr in probes.values():
        try:
            gds[pr.name], info = build_probe(t, pr, params[pr.name], run_root)
        except (ReportError, OSError, RuntimeError) as e:
            errors.append("%s: layout not built: %s" % (pr.name, e))
            print("probe_drc: %-32s ERROR %s" % (pr.name, e), flush=True)
            continue
        if info:
            row_info[pr.name] = info
    jobs = max(1, args.jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(run_drc_probe, run_drc, gds[name], name,
                          os.path.join(run_root, name, "drc"), probes[name].mode): name
                for name in gds}
        for fut in concurrent.futures.as_completed(futs):
            name = futs[fut]
            try:
                results[name], secs = fut.result()
                print("probe_drc: %-32s %5.1f s" % (name, secs), flush=True)
            except (ReportError, OSError) as e:
                errors.append(str(e))
                print("probe_drc: %-32s ERROR %s" % (name, e), flush=True)

    base = base_params(t, kit)
    rows, failed = [], 0
    for c in checks:
        p = params[c.probe]
        if c.measure is not None:
            shown = _fmt(c.shown)
            what, dist, rule = c.measure(p)
            measured = "%s: %s vs %s %s" % (what, _fmt(round(dist, 6)), rule,
                                           _fmt(t["kit_rules"][rule]))
        else:
            shown = ("taps every %d sites (%s)" % (c.shown, _fmt(c.shown * t["site"]["width"]))
                     if c.shown else "taps at the ends only")
            measured = "any device to a tie, vs LU.a/LU.b %s" % _fmt(kit["LU_a"])
        want = (" and ".join(c.rules) + " clean" if c.kind == "at"
                else " or ".join(c.rules) + " flagged")
        if c.probe not in results:
            verdict, got = "ERROR", "run failed"
            failed += 1
        else:
            try:
                met, counts = evaluate(c.kind, c.rules, results[c.probe])
                got = format_counts(counts)
                verdict = "PASS" if met else "FAIL"
                failed += 0 if met else 1
            except ReportError as e:
                verdict, got = "ERROR", str(e)
                errors.append(str(e))
                failed += 1
        rows.append("| %s | %s `%s` | %s | %s | %s | %s | %s |"
                    % (c.value, c.kind.upper(), c.probe, shown, measured, want, got, verdict))

    wall = time.time() - wall0
    extra = " ".join(sys.argv[1:] if argv is None else argv)
    ctx = {
        "t": t, "kit": kit, "kit_dir": kit_dir, "klayout": klayout_version(),
        "command": ("$PYTHON_EXE template/probe_drc.py " + extra).strip(),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "base": base, "width": base["width"],
        "tap_pitch": params[GOOD_ROW % (2 * t["taps"]["d_tap"])]["tap_pitch_sites"],
        "rule_mismatch": mismatch, "runs": len(probes), "jobs": jobs,
        "verdict": ("all %d expectations met" % len(checks)) if not failed and not errors
                   else "%d of %d expectations not met or not checked" % (failed, len(checks)),
    }
    errors = list(dict.fromkeys(errors))
    write_report(args.output, ctx, rows, row_info, errors, wall)
    print("probe_drc: wrote %s (%s, %.0f s)"
          % (os.path.relpath(args.output), ctx["verdict"], wall))
    return 1 if failed or errors else 0


if __name__ == "__main__":
    sys.exit(main())
