"""Template property tests"""

import difflib
import glob
import json
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPS_TCL = os.path.join(ROOT, "scripts", "magic", "props.tcl")
TEMPLATE = os.path.join(ROOT, "template", "wovix_template.json")
CASES = os.path.join(ROOT, "tests", "cases", "props")
CELLS = os.path.join(ROOT, "cells")

# .mag unit with `magscale 1 2`: Magic's lambda for ihp-sg13g2 (10 nm) halved.
UNIT_UM = 0.005
# Cell width of the 2-site test cells (NWell from -41 to 233 units).
SITES = 2


@pytest.fixture(scope="module")
def tpl():
    with open(TEMPLATE, encoding="utf-8") as fh:
        return json.load(fh)


def units(um):
    """Lengths in um to .mag units; fails on a value off the 5 nm grid."""
    v = um / UNIT_UM
    assert abs(v - round(v)) < 1e-6, f"{um} um is off the .mag grid"
    return int(round(v))


def case(tmp_path, name, as_name=None):
    """Copy tests/cases/props/NAME to tmp_path (optionally under another name)."""
    dst = tmp_path / (as_name or name)
    shutil.copyfile(os.path.join(CASES, name), dst)
    return dst


def run_props(*paths, env_template=None):
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    env = dict(os.environ)
    env.pop("WOVIX_TEMPLATE", None)
    if env_template is not None:
        env["WOVIX_TEMPLATE"] = str(env_template)
    return subprocess.run(["tclsh", PROPS_TCL, *map(str, paths)], capture_output=True,
                          text=True, timeout=30, env=env, cwd=ROOT)


def properties(path):
    """The `string NAME VALUE` lines of a .mag's properties block, as a dict."""
    lines = path.read_text(encoding="utf-8").splitlines()
    assert "<< properties >>" in lines and lines[-1] == "<< end >>"
    out = {}
    for line in lines[lines.index("<< properties >>") + 1:-1]:
        kind, name, value = line.split(" ", 2)
        assert kind == "string"
        assert name not in out, f"property {name} written twice"
        out[name] = value
    return out


def mag_rects(path, layers):
    """Rectangles (in .mag units) of the given layers."""
    rects = []
    layer = None
    for line in path.read_text(encoding="utf-8").splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer in layers:
            rects.append(tuple(int(v) for v in line.split()[1:]))
    return rects


def hint_rects(props):
    v = [int(x) for x in props["MASKHINTS_PSD"].split()]
    assert len(v) % 4 == 0
    return [tuple(v[i:i + 4]) for i in range(0, len(v), 4)]


def strip_units(tpl, sites):
    """The template's full pSD strip for a cell of `sites` sites, in .mag units."""
    w = sites * tpl["site"]["width"]
    ov = tpl["psd"]["overhang_side"]
    return (units(-ov), units(tpl["psd"]["y_low"]), units(w + ov), units(tpl["row"]["height"]))


def area(r):
    return (r[2] - r[0]) * (r[3] - r[1])


def overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


# Cells that pass.

def test_plain_cell(tmp_path, tpl):
    mag = case(tmp_path, "plain2.mag")
    proc = run_props(mag)
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    p = properties(mag)
    w = units(SITES * tpl["site"]["width"])
    h = units(tpl["row"]["height"])
    assert p["FIXED_BBOX"] == f"0 0 {w} {h}"
    assert p["LEFclass"] == tpl["site"]["class"]
    assert p["LEFsite"] == tpl["site"]["name"]
    assert p["LEFsymmetry"] == tpl["cells"]["symmetry"] == "X Y"
    assert hint_rects(p) == [strip_units(tpl, SITES)]
    assert set(p) == {"FIXED_BBOX", "LEFclass", "LEFsite", "LEFsymmetry", "MASKHINTS_PSD"}


def test_plain_cell_layout_unchanged(tmp_path):
    """Only the properties block changes; every line before it is kept."""
    mag = case(tmp_path, "plain2.mag")
    before = mag.read_text(encoding="utf-8").splitlines()
    assert run_props(mag).returncode == 0
    after = mag.read_text(encoding="utf-8").splitlines()
    body = before[:before.index("<< end >>")]
    assert after[:len(body)] == body
    assert after[len(body)] == "<< properties >>"


def test_tie_cell_hole(tmp_path, tpl):
    mag = case(tmp_path, "tie2.mag")
    proc = run_props(mag)
    assert proc.returncode == 0, proc.stderr
    p = properties(mag)
    rects = hint_rects(p)
    strip = strip_units(tpl, SITES)
    d1 = units(tpl["kit_rules"]["pSD.d1"])
    ties = mag_rects(mag, {"nsubdiff", "nsubdiffcont"})
    tie = (min(r[0] for r in ties), min(r[1] for r in ties),
           max(r[2] for r in ties), max(r[3] for r in ties))
    hole = (tie[0] - d1, tie[1] - d1, tie[2] + d1, tie[3] + d1)
    assert len(rects) == 4
    for r in rects:
        assert r[0] < r[2] and r[1] < r[3], f"empty rectangle {r}"
        assert strip[0] <= r[0] and r[2] <= strip[2] and strip[1] <= r[1] and r[3] <= strip[3]
        assert not overlap(r, hole), f"{r} comes closer than pSD.d1 to the tie"
    for i, a in enumerate(rects):
        for b in rects[i + 1:]:
            assert not overlap(a, b)
    # The four rectangles and the hole tile the strip exactly.
    assert sum(area(r) for r in rects) + area(hole) == area(strip)
    # Closed hole: a full-width bar below and above it, a side piece left and right.
    assert (strip[0], strip[1], strip[2], hole[1]) in rects
    assert (strip[0], hole[3], strip[2], strip[3]) in rects
    assert (strip[0], hole[1], hole[0], hole[3]) in rects
    assert (hole[2], hole[1], strip[2], hole[3]) in rects
    assert p["FIXED_BBOX"] == f"0 0 {units(SITES * tpl['site']['width'])} {strip[3]}"


def test_idempotent_and_keeps_other_properties(tmp_path):
    mag = case(tmp_path, "tie2.mag")
    assert run_props(mag).returncode == 0
    first = mag.read_text(encoding="utf-8")
    assert properties(mag)["wovix_note"] == "hand-written test input"
    assert run_props(mag).returncode == 0
    assert mag.read_text(encoding="utf-8") == first


def test_idempotent_on_plain_cell(tmp_path):
    mag = case(tmp_path, "plain2.mag")
    assert run_props(mag).returncode == 0
    first = mag.read_text(encoding="utf-8")
    assert run_props(mag).returncode == 0
    assert mag.read_text(encoding="utf-8") == first


def test_stale_template_properties_replaced(tmp_path, tpl):
    mag = case(tmp_path, "plain2.mag")
    text = mag.read_text(encoding="utf-8").replace(
        "<< end >>", "<< properties >>\nstring MASKHINTS_PSD 0 0 1 1\n"
        "string FIXED_BBOX 0 0 1 1\nstring LEFclass BLOCK\n<< end >>")
    mag.write_text(text, encoding="utf-8")
    assert run_props(mag).returncode == 0
    p = properties(mag)
    assert hint_rects(p) == [strip_units(tpl, SITES)]
    assert p["LEFclass"] == "CORE"
    assert p["FIXED_BBOX"].endswith(f" {units(tpl['row']['height'])}")


def test_tap_cell_gets_welltap_class(tmp_path, tpl):
    mag = case(tmp_path, "tie2.mag", as_name=tpl["taps"]["tap_cell"] + ".mag")
    assert run_props(mag).returncode == 0
    assert properties(mag)["LEFclass"] == "CORE WELLTAP"


def test_fill_cell_gets_spacer_class(tmp_path, tpl):
    mag = case(tmp_path, "plain2.mag", as_name=tpl["taps"]["fill_cell"] + ".mag")
    assert run_props(mag).returncode == 0
    assert properties(mag)["LEFclass"] == "CORE SPACER"


def test_bar_at_limit_passes(tmp_path, tpl):
    mag = case(tmp_path, "bar_limit.mag")
    proc = run_props(mag)
    assert proc.returncode == 0, proc.stderr
    rects = hint_rects(properties(mag))
    top = max(rects, key=lambda r: r[3])
    assert top[3] - top[1] == units(tpl["kit_rules"]["pSD.a"])


def test_hole_at_limit_passes(tmp_path, tpl):
    mag = case(tmp_path, "hole_limit.mag")
    proc = run_props(mag)
    assert proc.returncode == 0, proc.stderr
    rects = hint_rects(properties(mag))
    strip = strip_units(tpl, SITES)
    hole_area = area(strip) - sum(area(r) for r in rects)
    assert hole_area * UNIT_UM ** 2 == pytest.approx(tpl["kit_rules"]["pSD.l"])


# Cells that fail.

@pytest.mark.parametrize("name, message", [
    ("offsite.mag", r"cell width 1\.0 um is not a whole number of 0\.48 um sites"),
    ("nonwell.mag", r"has no nwell"),
    ("bar_thin.mag", r"pSD bar above the NWell tie is 0\.30\d* um, under pSD\.a"),
    ("hole_small.mag", r"pSD hole around the NWell tie is under pSD\.l in area"),
])
def test_bad_cell_fails(tmp_path, name, message):
    mag = case(tmp_path, name)
    before = mag.read_bytes()
    proc = run_props(mag)
    assert proc.returncode == 1
    assert str(mag) in proc.stderr
    assert re.search(message, proc.stderr), proc.stderr
    assert mag.read_bytes() == before


def test_one_bad_cell_fails_run_but_others_written(tmp_path):
    good = case(tmp_path, "plain2.mag")
    bad = case(tmp_path, "nonwell.mag")
    proc = run_props(bad, good)
    assert proc.returncode == 1
    assert str(bad) in proc.stderr and str(good) not in proc.stderr
    assert "MASKHINTS_PSD" in properties(good)


@pytest.mark.parametrize("name", ["tie_edge.mag", "tie_side.mag"])
def test_tie_near_cell_side_fails(tmp_path, name):
    mag = case(tmp_path, name)
    proc = run_props(mag)
    assert proc.returncode == 1
    assert re.search(r"the pSD piece left of the NWell tie is \S+ um, under pSD\.a", proc.stderr), proc.stderr


def test_missing_mag(tmp_path):
    mag = tmp_path / "absent.mag"
    proc = run_props(mag)
    assert proc.returncode == 1
    assert f"layout {mag} is missing" in proc.stderr
    assert not mag.exists()


def test_not_a_magic_file(tmp_path):
    mag = tmp_path / "text.mag"
    mag.write_text("hello\n", encoding="utf-8")
    proc = run_props(mag)
    assert proc.returncode == 1
    assert "is not a Magic layout" in proc.stderr
    assert mag.read_text(encoding="utf-8") == "hello\n"


# Choosing the template: WOVIX_TEMPLATE.

def test_template_from_environment(tmp_path, tpl):
    t = json.loads(json.dumps(tpl))
    t["psd"]["overhang_side"] = 0.1
    path = tmp_path / "t.json"
    path.write_text(json.dumps(t), encoding="utf-8")
    mag = case(tmp_path, "plain2.mag")
    proc = run_props(mag, env_template=path)
    assert proc.returncode == 0, proc.stderr
    assert hint_rects(properties(mag)) == [strip_units(t, SITES)]
    assert hint_rects(properties(mag)) != [strip_units(tpl, SITES)]


def test_empty_environment_uses_committed_template(tmp_path, tpl):
    mag = case(tmp_path, "plain2.mag")
    proc = run_props(mag, env_template="")
    assert proc.returncode == 0, proc.stderr
    assert hint_rects(properties(mag)) == [strip_units(tpl, SITES)]


def test_missing_template(tmp_path):
    path = tmp_path / "absent.json"
    mag = case(tmp_path, "plain2.mag")
    before = mag.read_bytes()
    proc = run_props(mag, env_template=path)
    assert proc.returncode == 1
    assert proc.stderr.splitlines()[0] == f"wovix: template file {path} is missing"
    assert mag.read_bytes() == before


def test_garbled_template(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"site": {"width": 0.48,', encoding="utf-8")
    mag = case(tmp_path, "plain2.mag")
    before = mag.read_bytes()
    proc = run_props(mag, env_template=path)
    assert proc.returncode == 1
    assert proc.stderr.splitlines()[0].startswith(
        f"wovix: template file {path} is not valid JSON")
    assert mag.read_bytes() == before


def test_template_missing_section(tmp_path, tpl):
    t = json.loads(json.dumps(tpl))
    del t["psd"]
    path = tmp_path / "t.json"
    path.write_text(json.dumps(t), encoding="utf-8")
    mag = case(tmp_path, "plain2.mag")
    proc = run_props(mag, env_template=path)
    assert proc.returncode == 1
    assert f"wovix: template file {path} has no 'psd'" in proc.stderr


def test_template_error_without_stack_trace(tmp_path):
    mag = case(tmp_path, "plain2.mag")
    proc = run_props(mag, env_template=tmp_path / "absent.json")
    assert proc.returncode == 1
    assert "while executing" not in proc.stderr
    assert len(proc.stderr.splitlines()) == 1


# make check-props: committed .mag vs what props.tcl writes on a copy.

def stale_diff(committed, tmp_path):
    """What `make check-props` does for one cell: copy, run props.tcl, diff."""
    out = tmp_path / "regen"
    out.mkdir(exist_ok=True)
    copy = out / committed.name
    shutil.copyfile(committed, copy)
    proc = run_props(copy)
    assert proc.returncode == 0, proc.stderr
    a = committed.read_text(encoding="utf-8").splitlines()
    b = copy.read_text(encoding="utf-8").splitlines()
    return [l for l in difflib.unified_diff(a, b, lineterm="", n=0)
            if l[:1] in "+-" and l[:3] not in ("+++", "---")]


COMMITTED = sorted(glob.glob(os.path.join(CELLS, "*", "*.mag")))


# An empty glob would leave the test below with no case, which pytest skips.
def test_committed_cells_found():
    assert len(COMMITTED) >= 6, COMMITTED


@pytest.mark.parametrize("src", COMMITTED, ids=[os.path.basename(c) for c in COMMITTED])
def test_check_props_clean_on_committed_copy(tmp_path, src):
    cur = tmp_path / "cur"
    cur.mkdir()
    committed = cur / os.path.basename(src)
    shutil.copyfile(src, committed)
    assert stale_diff(committed, tmp_path) == []


def test_check_props_finds_changed_maskhints(tmp_path):
    src = os.path.join(CELLS, "wo_tap", "wo_tap.mag")
    cur = tmp_path / "cur"
    cur.mkdir()
    committed = cur / "wo_tap.mag"
    lines = open(src, encoding="utf-8").read().splitlines()
    idx = [i for i, l in enumerate(lines) if l.startswith("string MASKHINTS_PSD ")]
    assert len(idx) == 1
    good = lines[idx[0]]
    lines[idx[0]] = good.rsplit(" ", 1)[0] + " " + str(int(good.rsplit(" ", 1)[1]) - 2)
    committed.write_text("\n".join(lines) + "\n", encoding="utf-8")
    diff = stale_diff(committed, tmp_path)
    assert diff == ["-" + lines[idx[0]], "+" + good]


def test_hole_just_under_psd_b_fails(tmp_path):
    mag = case(tmp_path, "hole_narrow.mag")
    proc = run_props(mag)
    assert proc.returncode == 1
    assert "pSD.b" in proc.stderr and "width" in proc.stderr


def test_hole_at_psd_b_passes(tmp_path):
    mag = case(tmp_path, "hole_width_limit.mag")
    proc = run_props(mag)
    assert proc.returncode == 0, proc.stderr
    assert "MASKHINTS_PSD" in properties(mag)


def test_shifted_nwell_fails(tmp_path):
    mag = case(tmp_path, "nwell_shifted.mag")
    proc = run_props(mag)
    assert proc.returncode == 1
    assert "NWell starts at" in proc.stderr
