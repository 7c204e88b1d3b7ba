"""Template reader"""

import json
import math
import os

# Repository root: this file is <root>/scripts/wovix_template.py.
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_PATH = os.path.join(ROOT, "template", "wovix_template.json")

# Tolerance for comparing lengths that are sums or products of grid values.
EPS = 1e-6

# Keys that must be present, as paths into the JSON object.
REQUIRED = [
    ("site", "name"),
    ("site", "width"),
    ("site", "class"),
    ("site", "symmetry"),
    ("cells", "symmetry"),
    ("row", "height"),
    ("row", "tracks"),
    ("row", "m1_pitch"),
    ("m2_tracks", "offset"),
    ("m2_tracks", "pitch"),
    ("rails", "width"),
    ("via1_landing", "cut"),
    ("via1_landing", "m1_enclosure"),
    ("via1_landing", "m1_endcap"),
    ("kit_rules", "M1.b"),
    ("nwell", "y_low"),
    ("psd", "y_low"),
    ("taps", "d_tap"),
]

# Sections whose numeric values are all lengths in um.
LENGTH_SECTIONS = ["site", "row", "m2_tracks", "rails", "via1_landing",
                   "kit_rules", "nwell", "psd", "placement"]
# Values in those sections that are counts or names, not lengths.
NOT_LENGTHS = {("row", "tracks"), ("site", "name"), ("site", "class"),
               ("site", "symmetry"), ("rails", "layer"), ("rails", "vss"),
               ("rails", "vdd")}
# Lengths outside those sections.
EXTRA_LENGTHS = [("devices", "l")]
# Lengths that are y coordinates and may be zero.
COORDINATES = {("rails", "vss_y"), ("rails", "vdd_y")}
# Keys that must be positive whole numbers.
INTEGERS = [("row", "tracks"), ("taps", "d_tap")]


class TemplateError(ValueError):
    """The template file is missing, unreadable or inconsistent."""


def _name(keys):
    """Dotted name of a key path, e.g. row.height or kit_rules["M1.b"]."""
    out = keys[0]
    for k in keys[1:]:
        out += '["%s"]' % k if "." in k else "." + k
    return out


def _fmt(v):
    return ("%.6f" % v).rstrip("0").rstrip(".")


def _is_number(v):
    return (isinstance(v, (int, float)) and not isinstance(v, bool)
            and math.isfinite(v))


def _get(t, keys):
    node = t
    for k in keys:
        if not isinstance(node, dict) or k not in node:
            return None, False
        node = node[k]
    return node, True


def _lengths(t):
    """All (key path, value) pairs of the template that are lengths."""
    out = []
    for sec in LENGTH_SECTIONS:
        node = t.get(sec)
        if not isinstance(node, dict):
            continue
        for k, v in node.items():
            if (sec, k) in NOT_LENGTHS:
                continue
            out.append(((sec, k), v))
    for keys in EXTRA_LENGTHS:
        v, found = _get(t, keys)
        if found:
            out.append((keys, v))
    return out


def _on_grid(v, grid):
    n = round(v / grid)
    return abs(v - n * grid) <= 1e-9


def validate(t, path="<template>"):
    """Check a loaded template; raise TemplateError naming path and the problem."""

    def fail(msg):
        raise TemplateError("template %s: %s" % (path, msg))

    if not isinstance(t, dict):
        fail("top level is not a JSON object")

    for keys in REQUIRED:
        _, found = _get(t, keys)
        if not found:
            fail("missing required key %s" % _name(keys))

    grid, found = _get(t, ("grid",))
    if not found:
        fail("missing required key grid")
    if not _is_number(grid) or grid <= 0:
        fail("grid must be a positive number, got %r" % (grid,))

    for keys in INTEGERS:
        v, _ = _get(t, keys)
        if not isinstance(v, int) or isinstance(v, bool) or v <= 0:
            fail("%s must be a positive whole number, got %r" % (_name(keys), v))
    if t["row"]["tracks"] < 2:
        fail("row.tracks must be at least 2, got %d" % t["row"]["tracks"])

    for keys, v in _lengths(t):
        if not _is_number(v):
            fail("length %s is not a number: %r" % (_name(keys), v))
        if keys in COORDINATES:
            if v < 0:
                fail("coordinate %s is negative: %s" % (_name(keys), _fmt(v)))
        elif v <= 0:
            fail("length %s is not positive: %s" % (_name(keys), _fmt(v)))
        if not _on_grid(v, grid):
            fail("length %s = %s is off the %s um layout grid"
                 % (_name(keys), _fmt(v), _fmt(grid)))

    row = t["row"]
    height, tracks, m1_pitch = row["height"], row["tracks"], row["m1_pitch"]
    if abs(height - tracks * m1_pitch) > EPS:
        fail("row.height %s is not a whole number of Metal1 tracks "
             "(row.tracks %d * row.m1_pitch %s = %s)"
             % (_fmt(height), tracks, _fmt(m1_pitch), _fmt(tracks * m1_pitch)))

    width = t["site"]["width"]
    m2 = t["m2_tracks"]
    if abs(m2["pitch"] - width) > EPS:
        fail("m2_tracks.pitch %s must equal site.width %s (one M2 track per site)"
             % (_fmt(m2["pitch"]), _fmt(width)))
    if abs(m2["offset"] - width / 2.0) > EPS:
        fail("m2_tracks.offset %s must be half a site (site.width / 2 = %s)"
             % (_fmt(m2["offset"]), _fmt(width / 2.0)))

    # Rows alternate R0 and MX, so a cell that may not mirror in x fits only
    # every other row.
    symmetry = t["cells"]["symmetry"]
    axes = symmetry.split() if isinstance(symmetry, str) else []
    if not axes or any(a not in ("X", "Y", "R90") for a in axes):
        fail("cells.symmetry %r is not a LEF SYMMETRY (X, Y, R90)" % (symmetry,))
    if "X" not in axes or "Y" not in axes:
        fail("cells.symmetry %r must hold X and Y: cells must place in the "
             "alternating R0/MX rows and mirror in y" % (symmetry,))

    rails = t["rails"]
    for keys, want in ((("rails", "vss_y"), 0.0), (("rails", "vdd_y"), height)):
        v, found = _get(t, keys)
        if found and abs(v - want) > EPS:
            fail("%s %s must be at the row edge y = %s"
                 % (_name(keys), _fmt(v), _fmt(want)))

    # Via1 landing on the first signal track (y = m1_pitch): its Metal1 pad is
    # cut + 2 * m1_enclosure tall; the VSS rail's top edge is rails.width / 2.
    # The top track against the VDD rail is the same by symmetry.
    via = t["via1_landing"]
    pad = via["cut"] + 2.0 * via["m1_enclosure"]
    m1b = t["kit_rules"]["M1.b"]
    space = m1_pitch - pad / 2.0 - rails["width"] / 2.0
    if space < m1b - EPS:
        fail("rails.width %s is too wide for a Via1 landing on track 1: "
             "Metal1 space from rail (top edge %s) to the landing pad "
             "(%s tall at y = %s) is %s < M1.b %s"
             % (_fmt(rails["width"]), _fmt(rails["width"] / 2.0), _fmt(pad),
                _fmt(m1_pitch), _fmt(space), _fmt(m1b)))

    for sec in ("nwell", "psd"):
        y = t[sec]["y_low"]
        if y >= height - EPS:
            fail("%s.y_low %s is not inside the row (height %s)"
                 % (sec, _fmt(y), _fmt(height)))

    return t


def load(path=None):
    """Read and validate the template JSON; return it as a dict."""
    if path is None:
        path = DEFAULT_PATH
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="utf-8") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise TemplateError("template %s: file is missing" % path) from None
    except OSError as e:
        raise TemplateError("template %s: cannot be read: %s"
                            % (path, e.strerror)) from None
    try:
        t = json.loads(text)
    except ValueError as e:
        raise TemplateError("template %s: not valid JSON: %s" % (path, e)) from None
    return validate(t, path)


def cell_width_ok(width, t):
    """True when width is a positive whole number of sites."""
    if not _is_number(width) or width <= 0:
        return False
    site = t["site"]["width"]
    n = round(width / site)
    return n >= 1 and abs(width - n * site) <= EPS


def tracks_y(t):
    """Signal track y values m1_pitch * j for j = 1 .. tracks - 1."""
    row = t["row"]
    return [round(row["m1_pitch"] * j, 6) for j in range(1, row["tracks"])]


def m2_x(t, width):
    """M2 track x values offset + pitch * k that lie inside a cell of this width."""
    m2 = t["m2_tracks"]
    xs = []
    k = 0
    while True:
        x = m2["offset"] + m2["pitch"] * k
        if x > width + EPS:
            return xs
        if x < width - EPS:
            xs.append(round(x, 6))
        k += 1


if __name__ == "__main__":
    import sys
    try:
        tpl = load(sys.argv[1] if len(sys.argv) > 1 else None)
    except TemplateError as e:
        sys.stderr.write("%s\n" % e)
        sys.exit(1)
    print("template ok: site %s %s x %s, %d tracks"
          % (tpl["site"]["name"], _fmt(tpl["site"]["width"]),
             _fmt(tpl["row"]["height"]), tpl["row"]["tracks"]))
