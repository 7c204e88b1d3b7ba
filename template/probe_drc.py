"""Template DRC probe"""

import collections
import concurrent.futures
import datetime
import json
import math
import os
import shutil
import subprocess
import sys
import threading
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import wovix_template as wt  # noqa: E402

REPORT = os.path.join(ROOT, "doc", "template_probe.md")
RUN_DIR = os.path.join(ROOT, "build", "probe")
GDS_DIR = os.path.join(ROOT, "build", "gds")
JOBS = 2
# Build one layout at a time: KLayout's Python module is not documented as thread-safe.
BUILD_LOCK = threading.Lock()
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "NWell": (31, 0), "prBoundary": (189, 4)}
# Tap row length (um).
ROW_LENGTH = 44.0

# Deck runs: run_drc.py options, report suffix, rules run.
DECK = {
    "maximal": (["--no_density", "--no_feol", "--no_beol", "--no_offgrid", "--no_angle"],
                "full", "sg13g2_maximal.drc; forbidden and pin tables"),
    "metal1": (["--no_density", "--table=metal1"], "metal1",
               "ihp-sg13g2.drc table metal1"),
    "latchup": (["--no_density", "--no_beol", "--no_offgrid", "--no_angle"],
                "full", "sg13g2_maximal.drc (LU.a); FEOL tables (LU.b)"),
}
DECK_OF = {"pmos": "maximal", "nmos": "maximal", "rails": "metal1", "row": "latchup"}


class ReportError(Exception):
    """A DRC run that cannot be judged."""


def read_lyrdb(path):
    """Return the declared rules and the marker count per rule of a .lyrdb."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise ReportError("%s: no readable report (%s)" % (path, e)) from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError("%s: not a marker database" % path)
    declared = {c.findtext("name") for c in categories.iter("category")}
    counts = collections.Counter()
    for item in items.iter("item"):
        # Markers name their rule in quotes: 'NW.c'.
        ref = item.findtext("category", "").strip()
        counts[ref[1:-1] if len(ref) > 1 and ref[0] == ref[-1] == "'" else ref] += 1
    undeclared = sorted(set(counts) - declared)
    if undeclared:
        raise ReportError("%s: markers of rules it does not declare: %s"
                          % (path, ", ".join(undeclared)))
    return declared, dict(counts)


def judge(kind, rules, declared, counts):
    """True when an AT probe is clean for rules, or a PAST probe flags one."""
    unchecked = [r for r in rules if r not in declared]
    if unchecked:
        raise ReportError("%s not checked in this run" % ", ".join(unchecked))
    flagged = any(counts.get(r) for r in rules)
    return {"at": not flagged, "past": flagged}[kind]


def format_counts(counts):
    return ", ".join("%s %d" % rc for rc in sorted(counts.items())) or "none"


def fmt(v):
    return wt._fmt(round(v, 6) + 0.0)


def snap(v, grid, to=round):
    return round(to(round(v / grid, 6)) * grid, 6)


def kit_rules(drc_dir):
    """Rule values as the kit deck merges them: tech JSON, then deck defaults."""
    rules = {}
    for path in (os.path.join(drc_dir, "..", "..", "python", "sg13g2_pycell_lib",
                              "sg13g2_tech_mod.json"),
                 os.path.join(drc_dir, "rule_decks", "sg13g2_tech_default.json")):
        with open(path, encoding="utf-8") as fh:
            rules.update(json.load(fh)["drc_rules"])
    return rules


def base_params(t, kit):
    grid, l, act_c = t["grid"], t["devices"]["l"], kit["Act_c"]
    place, via, site = t["placement"], t["via1_landing"], t["site"]["width"]
    device_w = snap(2 * act_c + l, grid)
    width = math.ceil(round((device_w + 2 * place["activ_side_min"]) / site, 6)) * site
    return {
        "height": t["row"]["height"], "width": round(width, 6), "l": l,
        "act_c": act_c, "gat_c": kit["Gat_c"], "activ_side": place["activ_side_min"],
        # Narrowest NMOS Activ that meets Act.a, Act.d and Gat.e.
        "nmos_w": snap(max(kit["Act_a"], kit["Act_d"] / device_w,
                           kit["Gat_e"] / l - 2 * kit["Gat_c"]), grid, math.ceil),
        "nw_y_low": t["nwell"]["y_low"], "nw_over_top": t["nwell"]["overhang_top"],
        "nw_over_side": t["nwell"]["overhang_side"], "psd_y_low": t["psd"]["y_low"],
        "psd_over_side": t["psd"]["overhang_side"],
        "nmos_top": place["nmos_activ_top_max"], "pmos_bottom": place["pmos_activ_bottom_min"],
        "pmos_top": place["pmos_activ_top_max"], "rail_w": t["rails"]["width"],
        "m1_pitch": t["row"]["m1_pitch"],
        "pad_w": round(via["cut"] + 2 * via["m1_endcap"], 6),
        "pad_h": round(via["cut"] + 2 * via["m1_enclosure"], 6),
        "pad_x": wt.m2_x(t, width)[0],
    }


def row_plan(sites, tap_w, inv_w, taps):
    """Place taps at taps and the row end, inverters between, fill in leftovers."""
    plan, x = [], 0
    for tap in sorted(set(taps) | {sites - tap_w}):
        if tap < x:
            raise ReportError("taps at %s overlap" % sorted(taps))
        n_inv, n_fill = divmod(tap - x, inv_w)
        plan += [("inv", x + inv_w * i) for i in range(n_inv)]
        plan += [("fill", x + inv_w * n_inv + i) for i in range(n_fill)]
        plan.append(("tap", tap))
        x = tap + tap_w
    return plan


def build(t, layout, p, name, path):
    """Write one probe layout; return a row's length and tap positions."""
    import klayout.db as db
    ly = db.Layout()
    top = ly.create_cell(name)
    boundary = ly.layer(*LAYERS["prBoundary"])

    def box(layer, x1, y1, x2, y2):
        top.shapes(ly.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    row = None
    if layout == "row":
        # Abut wo_inv_1, the tap and the fill cell from build/gds; p is the tap pitch.
        site = t["site"]["width"]
        cells, widths = {}, {}
        for key, cell_name in (("inv", "wo_inv_1"), ("tap", t["taps"]["tap_cell"]),
                               ("fill", t["taps"]["fill_cell"])):
            ly.read(os.path.join(GDS_DIR, cell_name + ".gds"))
            cells[key] = ly.cell(cell_name)
            widths[key] = round(cells[key].dbbox_per_layer(boundary).width() / site)
        sites = math.ceil(round(ROW_LENGTH / site, 6))
        plan = row_plan(sites, widths["tap"], widths["inv"],
                        range(0, sites - widths["tap"], p) if p else [0])
        for key, x in plan:
            top.insert(db.DCellInstArray(cells[key].cell_index(), db.DTrans(x * site, 0)))
        box("prBoundary", 0, 0, sites * site, t["row"]["height"])
        row = (sites * site, [x * site for key, x in plan if key == "tap"])
    elif layout == "rails":
        # Draw the rails and one Via1 landing pad on the first signal track.
        w, h, r, x, y = p["width"], p["height"], p["rail_w"] / 2, p["pad_x"], p["m1_pitch"]
        box("prBoundary", 0, 0, w, h)
        box("Metal1", 0, -r, w, r)
        box("Metal1", 0, h - r, w, h + r)
        pw, ph = p["pad_w"] / 2, p["pad_h"] / 2
        box("Metal1", x - pw, y - ph, x + pw, y + ph)
    else:
        # Draw one device in the NWell and pSD strip.
        w, h = p["width"], p["height"]
        box("prBoundary", 0, 0, w, h)
        box("NWell", -p["nw_over_side"], p["nw_y_low"],
            w + p["nw_over_side"], h + p["nw_over_top"])
        box("pSD", -p["psd_over_side"], p["psd_y_low"], w + p["psd_over_side"], h)
        bottom, top_y = ((p["pmos_bottom"], p["pmos_top"]) if layout == "pmos"
                         else (p["nmos_top"] - p["nmos_w"], p["nmos_top"]))
        x = p["activ_side"]
        box("Activ", x, bottom, x + 2 * p["act_c"] + p["l"], top_y)
        x += p["act_c"]
        box("GatPoly", x, bottom - p["gat_c"], x + p["l"], top_y + p["gat_c"])
    ly.write(path)
    return row


Check = collections.namedtuple("Check", "value kind shown rules probe measure")

# Template values: label, layout, parameter, grid steps to the failing side
# (None: below the pSD.j bound), rule, what is measured, distance(p).
VALUES = [
    ("nwell.y_low (PMOS side)", "pmos", "nw_y_low", +1, "NW.c",
     "NWell enclosure of PMOS Activ (bottom at {pmos_bottom})",
     lambda p: p["pmos_bottom"] - p["nw_y_low"]),
    ("nwell.y_low (NMOS side)", "nmos", "nw_y_low", -1, "NW.d",
     "NWell space to NMOS Activ (top at {nmos_top})", lambda p: p["nw_y_low"] - p["nmos_top"]),
    ("psd.y_low", "nmos", "psd_y_low", None, "pSD.j",
     "pSD space to NFET gate (top at {nmos_top})", lambda p: p["psd_y_low"] - p["nmos_top"]),
    ("nwell.overhang_top", "pmos", "nw_over_top", -1, "NW.c",
     "NWell enclosure of PMOS Activ (top at {pmos_top})",
     lambda p: p["height"] + p["nw_over_top"] - p["pmos_top"]),
    ("placement.pmos_activ_top_max", "pmos", "pmos_top", +1, "pSD.i",
     "pSD (to {height}) enclosure of PFET gate", lambda p: p["height"] - p["pmos_top"]),
    ("nwell.overhang_side", "pmos", "nw_over_side", -1, "NW.c",
     "NWell enclosure of PMOS Activ ({activ_side} from the side)",
     lambda p: p["nw_over_side"] + p["activ_side"]),
    ("psd.overhang_side", "pmos", "psd_over_side", -1, "pSD.c",
     "pSD enclosure of PMOS Activ ({activ_side} from the side)",
     lambda p: p["psd_over_side"] + p["activ_side"]),
    # The rail is centred on the row edge: one grid step of its edge is two of its width.
    ("rails.width", "rails", "rail_w", +2, "M1.b",
     "Metal1 space, rail to Via1 pad {pad_w}x{pad_h} at y={m1_pitch}",
     lambda p: p["m1_pitch"] - p["pad_h"] / 2 - p["rail_w"] / 2),
]


def plan_probes(t, kit):
    """Return the probes {name: (layout, parameters)} and the checks."""
    base, grid = base_params(t, kit), t["grid"]
    probes, checks = {}, []
    for value, layout, key, step, rule, what, distance in VALUES:
        at = "%s_template" % layout
        probes[at] = (layout, base)
        checks.append(Check(value, "at", base[key], [rule], at, (what, distance)))
        if step is None:
            past = snap(base["nmos_top"] + t["kit_rules"]["pSD.j"] - grid, grid)
        else:
            past = snap(base[key] + step * grid, grid)
        name = "%s_%s_%s" % (layout, key, fmt(past).replace(".", "p"))
        probes[name] = (layout, dict(base, **{key: past}))
        checks.append(Check(value, "past", past, [rule], name, (what, distance)))
    pitch = math.floor(round(2 * t["taps"]["d_tap"] / t["site"]["width"], 6))
    for name, sites, kind in (("row_taps_%d" % (2 * t["taps"]["d_tap"]), pitch, "at"),
                              ("row_taps_ends", None, "past")):
        probes[name] = ("row", sites)
        checks.append(Check("taps.d_tap", kind, sites, ["LU.a", "LU.b"], name, None))
    return probes, checks


def run_drc(script, gds, top, run_dir, deck, timeout=900):
    """Run the kit's run_drc.py on one probe; return its report's rules and counts."""
    flags, suffix, _ = DECK[deck]
    command = [sys.executable, script, "--path=" + gds, "--topcell=" + top,
               "--run_dir=" + run_dir, "--mp=1", "--density_thr=1"] + flags
    # Clear the run folder: no earlier report may stand in for this run.
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "run_drc.log")
    try:
        proc = subprocess.run(command, capture_output=True, text=True,
                              timeout=timeout, cwd=run_dir)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise ReportError("%s: run_drc.py did not finish: %s" % (top, e)) from None
    with open(log, "w", encoding="utf-8") as fh:
        fh.write("$ %s\n%s\n%s" % (" ".join(command), proc.stdout, proc.stderr))
    # run_drc.py exits 1 on violations and on a crashed deck alike.
    if proc.returncode not in (0, 1) or "Traceback" in proc.stdout + proc.stderr:
        raise ReportError("%s: run_drc.py failed, exit %d (see %s)" % (top, proc.returncode, log))
    stem = os.path.splitext(os.path.basename(gds))[0]
    declared, counts = read_lyrdb(os.path.join(run_dir, "%s_%s_%s.lyrdb" % (stem, top, suffix)))
    if (proc.returncode == 1) != bool(counts):
        raise ReportError("%s: exit %d does not match the report (%s)"
                          % (top, proc.returncode, format_counts(counts)))
    return declared, counts


def probe(t, drc_dir, name, layout, p, rows_built):
    """Build one probe and run the deck on it; return its report or what went wrong."""
    folder = os.path.join(RUN_DIR, name)
    gds = os.path.join(folder, name + ".gds")
    try:
        os.makedirs(folder, exist_ok=True)
        with BUILD_LOCK:
            rows_built[name] = build(t, layout, p, name, gds)
        return run_drc(os.path.join(drc_dir, "run_drc.py"), gds, name,
                       os.path.join(folder, "drc"), DECK_OF[layout])
    except ReportError as e:
        return str(e)
    except Exception as e:
        return "%s: %r" % (name, e)


def table_row(t, kit, c, p, result):
    """Return the report row of one check and whether it passed."""
    if c.measure:
        what, distance = c.measure
        shown, rule = fmt(c.shown), c.rules[0]
        measured = "%s: %s vs %s %s" % (what.format(**{k: fmt(v) for k, v in p.items()}),
                                        fmt(distance(p)), rule, fmt(t["kit_rules"][rule]))
    else:
        shown = ("taps every %d sites (%s)" % (p, fmt(p * t["site"]["width"])) if p
                 else "taps at the ends only")
        measured = "any device to a tie, vs LU.a %s, LU.b %s" % (fmt(kit["LU_a"]),
                                                                 fmt(kit["LU_b"]))
    want = (" and ".join(c.rules) + " clean" if c.kind == "at"
            else " or ".join(c.rules) + " flagged")
    try:
        if isinstance(result, str):
            raise ReportError(result)
        verdict = "PASS" if judge(c.kind, c.rules, *result) else "FAIL"
        got = format_counts(result[1])
    except ReportError as e:
        verdict, got = "ERROR", str(e)
    return ("| %s | %s `%s` | %s | %s | %s | %s | %s |"
            % (c.value, c.kind.upper(), c.probe, shown, measured, want, got, verdict),
            verdict == "PASS")


REPORT_TEXT = """\
# Template probe

Generated by `template/probe_drc.py`; do not edit by hand.
Command: `$PYTHON_EXE template/probe_drc.py` (`make probe`); date: {date}; kit: `{kit}`
({kit_dir}), deck `run_drc.py`, {klayout}.

Each value of `template/wovix_template.json` is drawn AT the value, which must be clean for the
rules in question, and one {grid} um grid step PAST it, which the named rule must flag. A probe
is one device, or the rails and a Via1 landing pad, in the template's NWell and pSD strip, with
a {width} x {height} um prBoundary; two rows of built cells test the tap pitch. To rerun it,
you run `make views`, then `make probe`.

NW.c, NW.d, pSD.c, pSD.i, pSD.j and LU.a are only in `sg13g2_maximal.drc`, which `run_drc.py`
runs only without `--table`:

| Deck run | `run_drc.py --mp=1 --density_thr=1` plus | Rules run |
|---|---|---|
{decks}

| Template value | Probe | Value (um) | Measured: distance vs rule | Rules in question | Kit deck reported | Expectation |
|---|---|---|---|---|---|---|
{rows}

Notes:

- The reported column lists every marker of the run. LU.a in a PMOS probe marks the lone PMOS
  with no NWell tie; the rows test LU.a.
- The NMOS Activ is {nmos_w} um wide, the narrowest that meets Act.a, Act.d and Gat.e.
- psd.y_low: PAST is one grid step below the pSD.j bound (NMOS Activ top + pSD.j = {psd_bound}).
- placement.pmos_activ_top_max also sets the NWell enclosure at the top, so its PAST probe may
  flag NW.c too.
- rails.width: the rail is centred on the row edge, so one grid step of its edge is two of its
  width.
{tap_rows}
- taps.d_tap = {d_tap}: taps every 2 x d_tap keep every device within d_tap of a tap, inside
  the project's 10 um tap rule WO.LU.1 (not built yet).
- {kit_rules}

Result: {verdict}. Wall clock {wall:.0f} s, {runs} DRC runs, {jobs} in parallel.
"""


def main():
    start = time.time()
    t = wt.load()
    kit_dir = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), t["kit"])
    drc_dir = os.path.join(kit_dir, "libs.tech", "klayout", "tech", "drc")
    kit = kit_rules(drc_dir)
    probes, checks = plan_probes(t, kit)
    # Run the probes, JOBS at a time.
    rows_built = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        runs = {name: pool.submit(probe, t, drc_dir, name, layout, p, rows_built)
                for name, (layout, p) in probes.items()}
    outcome = {name: run.result() for name, run in runs.items()}

    # Judge each expectation.
    rows, passed = zip(*(table_row(t, kit, c, probes[c.probe][1], outcome[c.probe])
                         for c in checks))
    failed = passed.count(False)
    verdict = ("all %d expectations met" % len(checks) if not failed
               else "%d of %d expectations not met or not checked" % (failed, len(checks)))
    mismatch = ["%s template %s, kit %s" % (r, fmt(v), fmt(kit[r.replace(".", "_")]))
                for r, v in sorted(t["kit_rules"].items())
                if abs(kit.get(r.replace(".", "_"), v) - v) > wt.EPS]

    # Write the report.
    base = base_params(t, kit)
    version = subprocess.run(["klayout", "-b", "-v"], capture_output=True, text=True).stdout
    text = REPORT_TEXT.format(
        date=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        kit=t["kit"], kit_dir=kit_dir, klayout=version.strip() or "KLayout version unknown",
        grid=fmt(t["grid"]), width=fmt(base["width"]), height=fmt(base["height"]),
        decks="\n".join("| %s | `%s` | %s |" % (mode, " ".join(flags), about)
                        for mode, (flags, _, about) in DECK.items()),
        rows="\n".join(rows), nmos_w=fmt(base["nmos_w"]),
        psd_bound=fmt(base["nmos_top"] + t["kit_rules"]["pSD.j"]),
        tap_rows="\n".join("- %s: %s um of wo_inv_1, wo_fill_1 in leftover sites, "
                           "wo_tap at x = %s." % (name, fmt(row[0]), ", ".join(map(fmt, row[1])))
                           for name, row in sorted(rows_built.items()) if row),
        d_tap=t["taps"]["d_tap"],
        kit_rules=("Template kit_rules that differ from the kit's rule JSON: "
                   + ", ".join(mismatch) if mismatch
                   else "The template's kit_rules match the kit's rule JSON."),
        verdict=verdict, wall=time.time() - start, runs=len(probes), jobs=JOBS)
    with open(REPORT, "w", encoding="utf-8") as fh:
        fh.write(text)
    print("probe_drc: wrote %s (%s)" % (os.path.relpath(REPORT), verdict))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
