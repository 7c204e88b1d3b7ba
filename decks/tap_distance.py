"""Tap distance"""
import argparse
import math
import os
import re
import sys
import traceback

try:
    import klayout.db as db
except ImportError:
    print("tap_distance: no klayout module; run this with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import check_placement  # noqa: E402
import def_layout  # noqa: E402
import lef_macros  # noqa: E402
import wovix_template  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
DEFAULT_LEFS = [
    os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"),
    os.path.join(ROOT, "lef", "wovix_site.lef"),
    os.path.join(ROOT, "lef", "wovix.lef"),
]
DEFAULT_GDS = os.path.join(ROOT, "build", "gds")
ACTIV = (1, 0)
NWELL = (31, 0)
# The specification's limit (deck_taps, WO.LU.1): not ours to change.
LIMIT_UM = 10.0
TIE_NAME = {"pmos": "NWell tie", "nmos": "substrate tie"}


class TapError(Exception):
    """The check cannot run on these inputs."""


def fmt(value):
    return ("%.3f" % value).rstrip("0").rstrip(".")


def read_lefs(paths):
    """({macro: width um}, {site: width um}) of the LEF files."""
    macros, sites = {}, {}
    for path in paths:
        try:
            text = check_placement.read_text(path)
        except check_placement.DefError as e:
            raise TapError(str(e))
        for m in re.finditer(r"^SITE (\S+)\s*\n(.*?)^END \1", text, flags=re.S | re.M):
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(2), flags=re.M)
            if size is None:
                raise TapError(f"{path}: SITE {m.group(1)} has no SIZE")
            sites[m.group(1)] = float(size.group(1))
        if re.search(r"^MACRO ", text, flags=re.M):
            for name, block in lef_macros.macros(text, path):
                macros[name] = lef_macros.size(name, block, path)[0]
    return macros, sites


def diffusions(layout, cell):
    """{'pmos': [polygon], 'nmos': [polygon]} of a cell, in its own coordinates."""
    regions = {}
    for name, (layer, datatype) in (("activ", ACTIV), ("nwell", NWELL)):
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    pmos = regions["activ"].inside(regions["nwell"])
    nmos = regions["activ"].outside(regions["nwell"])
    if not (regions["activ"] - pmos - nmos).is_empty():
        raise TapError(f"{cell.name}: an Activ shape crosses the NWell edge")
    return {"pmos": list(pmos.each()), "nmos": list(nmos.each())}


def to_um(polygon, trans, dbu):
    """Edges ((x1, y1), (x2, y2)) in um of a placed polygon; Manhattan only."""
    edges = []
    for edge in polygon.transformed(trans).each_edge():
        if edge.dx() != 0 and edge.dy() != 0:
            raise TapError(f"Activ edge {edge} is not Manhattan")
        edges.append(((edge.x1 * dbu, edge.y1 * dbu), (edge.x2 * dbu, edge.y2 * dbu)))
    return edges


def gap(v, low, high):
    return max(low - v, 0.0, v - high)


def farthest_on_segment(a, b, ties):
    """(distance, t) of the point of the segment a..b farthest from every tie.

    Each tie is (low, high, across): its extent along the segment and its distance
    across it, so its distance at t is sqrt(gap(t)^2 + across^2)."""
    def nearest(t):
        return min(math.hypot(gap(t, lo, hi), k) for lo, hi, k in ties)

    # Keep the ties that can be the nearest somewhere on the segment.
    bound = min(max(math.hypot(gap(a, lo, hi), k), math.hypot(gap(b, lo, hi), k))
                for lo, hi, k in ties)
    ties = [(lo, hi, k) for lo, hi, k in ties
            if math.hypot(max(lo - b, 0.0, a - hi), k) <= bound]

    # Each distance squared is (t - u)^2 + k^2 outside the tie and k^2 beside it,
    # so the greatest least distance lies at an end, a tie edge, or a crossing.
    candidates = [a, b] + [u for lo, hi, _ in ties for u in (lo, hi)]
    for i, (lo1, hi1, k1) in enumerate(ties):
        for lo2, hi2, k2 in ties[i + 1:]:
            for u, ku, v, kv in ((u, k1, v, k2) for u in (lo1, hi1) for v in (lo2, hi2)):
                if u != v:
                    candidates.append((u + v) / 2 + (kv * kv - ku * ku) / (2 * (v - u)))
            for u, ku, kv in ([(u, k1, k2) for u in (lo1, hi1)]
                              + [(u, k2, k1) for u in (lo2, hi2)]):
                if kv >= ku:
                    root = math.sqrt(kv * kv - ku * ku)
                    candidates += [u - root, u + root]
    best = (-1.0, a)
    for t in candidates:
        if a <= t <= b:
            best = max(best, (nearest(t), t))
    return best


# Distance: from the point of the device's Activ farthest from every tie to the nearest one.
def farthest(edges, ties):
    """(distance um, (x, y)) of the device point farthest from its nearest tie box."""
    best = (-1.0, None)
    for (x1, y1), (x2, y2) in edges:
        if y1 == y2:
            spans = [(x0, xh, gap(y1, y0, yh)) for x0, y0, xh, yh in ties]
            d, t = farthest_on_segment(min(x1, x2), max(x1, x2), spans)
            best = max(best, (d, (t, y1)))
        else:
            spans = [(y0, yh, gap(x1, x0, xh)) for x0, y0, xh, yh in ties]
            d, t = farthest_on_segment(min(y1, y2), max(y1, y2), spans)
            best = max(best, (d, (x1, t)))
    return best


def measure(def_path, lefs, gds_dir, template):
    """(report lines, count past the limit) of the DEF."""
    tap_cell = template.get("taps", {}).get("tap_cell")
    if not tap_cell:
        raise TapError("the template has no taps.tap_cell")
    try:
        units, rows, components = check_placement.read_def(def_path)
    except check_placement.DefError as e:
        raise TapError(str(e))
    macro_widths, site_widths = read_lefs(lefs)

    # Check every component's cell
    masters = sorted({c["master"] for c in components})
    for master in masters:
        if master not in macro_widths:
            raise TapError(f"{def_path}: no MACRO {master} in the LEF files")
        if not os.path.isfile(os.path.join(gds_dir, master + ".gds")):
            raise TapError(f"{def_path}: cell {master} has no GDS "
                           f"{os.path.join(gds_dir, master + '.gds')}")
    for row in rows:
        if row["site"] not in site_widths:
            raise TapError(f"{def_path}: ROW {row['name']} is on site {row['site']}, "
                           f"which no LEF file holds")

    # Place each component in its row
    row_of = {}
    for c in components:
        if c["status"] not in ("PLACED", "FIXED"):
            raise TapError(f"{def_path}: COMPONENT {c['name']} ({c['master']}) is not "
                           f"PLACED or FIXED")
        if c["orient"] not in ("N", "S", "FN", "FS"):
            raise TapError(f"{def_path}: COMPONENT {c['name']} ({c['master']}) is "
                           f"{c['orient']}, not N, S, FN or FS")
        width = round(macro_widths[c["master"]] * units)
        for row in rows:
            end = row["x"] + (row["count"] - 1) * row["step"] \
                + round(site_widths[row["site"]] * units)
            if c["y"] == row["y"] and row["x"] <= c["x"] and c["x"] + width <= end:
                row_of[c["name"]] = row["name"]
                break
        else:
            raise TapError(f"{def_path}: COMPONENT {c['name']} ({c['master']}) at "
                           f"({c['x']} {c['y']}) lies in no ROW")

    # Read the geometry
    try:
        layout, _, warnings = def_layout.read(def_path, lefs, gds_dir, names=True, wires=False)
    except def_layout.DefLayoutError as e:
        raise TapError(str(e))
    # Keep the report on standard output and the reader's warnings apart
    for line in warnings:
        print(line, file=sys.stderr)
    dbu = layout.dbu
    top = layout.top_cell()

    # Match KLayout's instances to the components
    placed = {}
    for inst in top.each_inst():
        name = inst.property("name")
        # Pass over instances with no name: only a DEF's via cells have none, and every
        # COMPONENT is matched by name below, so none is passed over.
        if name is None:
            continue
        if name in placed or name not in row_of:
            raise TapError(f"{def_path}: KLayout placed {name} ({inst.cell.name}), "
                           f"which is not one COMPONENT")
        placed[name] = inst
    missing = sorted(set(row_of) - set(placed))
    if missing:
        raise TapError(f"{def_path}: KLayout placed no {missing[0]}")

    # Sort the diffusions into ties and devices
    cell_diffusions = {}
    ties = {row["name"]: {"pmos": [], "nmos": []} for row in rows}
    devices = {row["name"]: [] for row in rows}
    for c in components:
        inst = placed[c["name"]]
        if inst.cell.name != c["master"] or inst.cell.is_ghost_cell():
            raise TapError(f"{def_path}: {c['name']} is not placed from {c['master']}'s GDS")
        if c["master"] not in cell_diffusions:
            cell_diffusions[c["master"]] = diffusions(layout, inst.cell)
        for kind, polygons in cell_diffusions[c["master"]].items():
            for polygon in polygons:
                edges = to_um(polygon, inst.cplx_trans, dbu)
                if c["master"] == tap_cell:
                    if not polygon.is_box():
                        raise TapError(f"{tap_cell}: a tie's Activ is not a rectangle")
                    xs = [p[0] for e in edges for p in e]
                    ys = [p[1] for e in edges for p in e]
                    ties[row_of[c["name"]]][kind].append((min(xs), min(ys), max(xs), max(ys)))
                else:
                    devices[row_of[c["name"]]].append((c["name"], c["master"], kind, edges))
    if not any(devices.values()):
        raise TapError(f"{def_path}: no row cell holds Activ; nothing to measure")

    # Measure each row
    lines, past = [], []
    worst = None
    for row in rows:
        label = f"row {row['name']} y {fmt(row['y'] / units)}"
        for kind, boxes in ties[row["name"]].items():
            if len({(b[1], b[3]) for b in boxes}) > 1:
                # The outline holds the farthest point only while the ties share a height.
                raise TapError(f"{def_path}: ROW {row['name']} has {TIE_NAME[kind]}s at "
                               f"more than one height")
        row_worst = None
        for name, master, kind, edges in devices[row["name"]]:
            boxes = ties[row["name"]][kind]
            if boxes:
                distance, (x, y) = farthest(edges, boxes)
                where = f"um {distance:.3f} at x {x:.3f} y {y:.3f}"
            else:
                distance = math.inf
                where = f"um inf (no {TIE_NAME[kind]} in the row)"
            # Count devices past the specification's 10 um
            if distance > LIMIT_UM:
                past.append(f"past_limit row {row['name']} {name} ({master}) {kind} {where}")
            if row_worst is None or distance > row_worst[0]:
                row_worst = (distance, name, master, kind)
        if row_worst is None:
            lines.append(f"{label} no devices")
            continue
        distance, name, master, kind = row_worst
        lines.append(f"{label} worst_um {distance:.3f} at {name} ({master}) {kind}")
        if worst is None or distance > worst[0]:
            worst = (distance, row["name"])
    lines += past
    lines.append(f"tap_distance worst_um {worst[0]:.3f} row {worst[1]}")
    lines.append(f"tap_distance count {len(past)}")
    return lines, len(past)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Worst distance from a device to a tie of "
                                 "its well kind in its row, by row.")
    ap.add_argument("def_file")
    ap.add_argument("--lef", action="append", help="LEF file, repeated in reading order "
                    "(default: the kit's tech LEF, lef/wovix_site.lef, lef/wovix.lef)")
    ap.add_argument("--gds", default=DEFAULT_GDS, help="folder of the cells' NAME.gds "
                    "(default: build/gds)")
    ap.add_argument("--template", default=None, help="template file (default: "
                    "template/wovix_template.json)")
    a = ap.parse_args(argv)
    try:
        template = wovix_template.load(a.template)
        lines, count = measure(a.def_file, a.lef or DEFAULT_LEFS, a.gds, template)
    except (TapError, wovix_template.TemplateError, lef_macros.LefError) as e:
        print(f"tap_distance: {e}", file=sys.stderr)
        return 2
    # Fail a crash as a check that cannot run, not as a device past the limit.
    except Exception:
        traceback.print_exc()
        return 2
    print("\n".join(lines))
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
