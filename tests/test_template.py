"""Template reader tests"""

import copy
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPTS = os.path.join(ROOT, "scripts")
sys.path.insert(0, SCRIPTS)

import wovix_template as wt  # noqa: E402

TEMPLATE = os.path.join(ROOT, "template", "wovix_template.json")


@pytest.fixture(scope="module")
def raw():
    """The committed template as parsed JSON, without validation."""
    with open(TEMPLATE, encoding="utf-8") as fh:
        return json.load(fh)


@pytest.fixture(scope="module")
def tpl():
    return wt.load()


def write_variant(tmp_path, raw, keys, value, delete=False):
    """Write the committed template with one key changed (or deleted) to tmp_path."""
    t = copy.deepcopy(raw)
    node = t
    for k in keys[:-1]:
        node = node[k]
    if delete:
        del node[keys[-1]]
    else:
        node[keys[-1]] = value
    path = tmp_path / "wovix_template.json"
    path.write_text(json.dumps(t, indent=2), encoding="utf-8")
    return path


def load_variant(tmp_path, raw, keys, value, delete=False):
    return wt.load(write_variant(tmp_path, raw, keys, value, delete))


# Committed template.

def test_committed_template_loads(tpl):
    assert tpl["row"]["height"] == pytest.approx(3.36)
    assert tpl["row"]["tracks"] == 8
    assert tpl["site"]["width"] == pytest.approx(0.48)
    assert tpl["site"]["name"] == "WoSite"


def test_default_path_is_repository_template():
    assert os.path.samefile(wt.DEFAULT_PATH, TEMPLATE)


def test_template_error_is_value_error():
    assert issubclass(wt.TemplateError, ValueError)


def test_tracks_y(tpl):
    assert wt.tracks_y(tpl) == pytest.approx([0.42 * j for j in range(1, 8)])


def test_m2_x(tpl):
    assert wt.m2_x(tpl, 1.44) == pytest.approx([0.24, 0.72, 1.20])
    assert wt.m2_x(tpl, 0.48) == pytest.approx([0.24])


def test_cell_width_ok(tpl):
    assert wt.cell_width_ok(1.44, tpl) is True
    assert wt.cell_width_ok(0.48, tpl) is True
    assert wt.cell_width_ok(1.2, tpl) is False
    assert wt.cell_width_ok(0, tpl) is False
    assert wt.cell_width_ok(-0.48, tpl) is False


# Site LEF.

# Write the site LEF from the committed template; signoff's rebuilt holds lef/ equal to it.
def test_site_lef_content(tmp_path):
    out = tmp_path / "wovix_site.lef"
    proc = subprocess.run([sys.executable, os.path.join(SCRIPTS, "gen_site_lef.py"), "-o", str(out)],
                          capture_output=True, text=True, timeout=30)
    assert proc.returncode == 0, proc.stderr
    lines = out.read_text(encoding="utf-8").splitlines()
    assert lines[0].startswith("#") and "scripts/gen_site_lef.py" in lines[0]
    assert "template/wovix_template.json" in lines[0]
    assert lines[1].startswith("#") and "by hand" in lines[1]
    assert "VERSION 5.7 ;" in lines
    assert "SITE WoSite" in lines
    assert "  CLASS CORE ;" in lines
    assert "  SYMMETRY Y ;" in lines
    assert "  SIZE 0.480 BY 3.360 ;" in lines
    assert "END WoSite" in lines
    assert lines[-1] == "END LIBRARY"


def test_generator_fails_on_bad_template(tmp_path, raw):
    bad = write_variant(tmp_path, raw, ("row", "height"), 3.38)
    out = tmp_path / "out.lef"
    proc = subprocess.run(
        [sys.executable, os.path.join(SCRIPTS, "gen_site_lef.py"),
         "-t", str(bad), "-o", str(out)],
        capture_output=True, text=True, timeout=30)
    assert proc.returncode != 0
    assert "whole number of Metal1 tracks" in proc.stderr
    assert str(bad) in proc.stderr
    assert not out.exists()


# Failing templates, each just past its limit.

def test_height_not_whole_tracks(tmp_path, raw):
    with pytest.raises(wt.TemplateError,
                       match=r"row\.height 3\.365 is not a whole number of Metal1 tracks"):
        load_variant(tmp_path, raw, ("row", "height"), 3.365)


def test_tracks_not_integer(tmp_path, raw):
    with pytest.raises(wt.TemplateError, match="row.tracks"):
        load_variant(tmp_path, raw, ("row", "tracks"), 8.5)


def test_value_off_grid(tmp_path, raw):
    with pytest.raises(wt.TemplateError, match="off the 0.005 um layout grid"):
        load_variant(tmp_path, raw, ("nwell", "y_low"), 1.642)


def test_rail_width_off_grid(tmp_path, raw):
    with pytest.raises(wt.TemplateError, match="rails.width.*off the 0.005"):
        load_variant(tmp_path, raw, ("rails", "width"), 0.272)


def test_rail_too_wide_for_via1_landing(tmp_path, raw):
    with pytest.raises(wt.TemplateError,
                       match=r"rails\.width 0\.275 is too wide for a Via1 landing on track 1"):
        load_variant(tmp_path, raw, ("rails", "width"), 0.275)


def test_rail_at_limit_passes(tmp_path, raw):
    t = load_variant(tmp_path, raw, ("rails", "width"), 0.27)
    assert t["rails"]["width"] == pytest.approx(0.27)


def test_m2_pitch_not_site_width(tmp_path, raw):
    with pytest.raises(wt.TemplateError, match="m2_tracks.pitch .* must equal site.width"):
        load_variant(tmp_path, raw, ("m2_tracks", "pitch"), 0.485)


def test_m2_offset_not_half_site(tmp_path, raw):
    with pytest.raises(wt.TemplateError, match="m2_tracks.offset .* half a site"):
        load_variant(tmp_path, raw, ("m2_tracks", "offset"), 0.245)


def test_non_positive_length(tmp_path, raw):
    with pytest.raises(wt.TemplateError, match="site.width is not positive"):
        load_variant(tmp_path, raw, ("site", "width"), 0)


def test_non_numeric_length(tmp_path, raw):
    with pytest.raises(wt.TemplateError, match="row.m1_pitch is not a number"):
        load_variant(tmp_path, raw, ("row", "m1_pitch"), "0.42")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(wt.TemplateError, match="file is missing") as e:
        wt.load(path)
    assert str(path) in str(e.value)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"site": {"width": 0.48,', encoding="utf-8")
    with pytest.raises(wt.TemplateError, match="not valid JSON") as e:
        wt.load(path)
    assert str(path) in str(e.value)


@pytest.mark.parametrize("keys, shown", [
    (("row", "tracks"), "row.tracks"),
    (("kit_rules", "M1.b"), 'kit_rules["M1.b"]'),
    (("taps", "d_tap"), "taps.d_tap"),
    (("site", "symmetry"), "site.symmetry"),
    (("cells", "symmetry"), "cells.symmetry"),
])
def test_missing_key(tmp_path, raw, keys, shown):
    with pytest.raises(wt.TemplateError, match="missing required key") as e:
        load_variant(tmp_path, raw, keys, None, delete=True)
    assert shown in str(e.value)


# Cell symmetry: rows alternate R0 and MX.

def test_cell_symmetry_committed(tpl):
    assert tpl["cells"]["symmetry"] == "X Y"
    assert tpl["site"]["symmetry"] == "Y"


@pytest.mark.parametrize("value", ["Y", "X", "R90 Y"])
def test_cell_symmetry_without_x_or_y(tmp_path, raw, value):
    with pytest.raises(wt.TemplateError, match="must hold X and Y"):
        load_variant(tmp_path, raw, ("cells", "symmetry"), value)


@pytest.mark.parametrize("value", ["", "X,Y", "XY", 3])
def test_cell_symmetry_garbled(tmp_path, raw, value):
    with pytest.raises(wt.TemplateError, match="is not a LEF SYMMETRY"):
        load_variant(tmp_path, raw, ("cells", "symmetry"), value)


def test_cell_symmetry_x_y_r90(tmp_path, raw):
    t = load_variant(tmp_path, raw, ("cells", "symmetry"), "X Y R90")
    assert t["cells"]["symmetry"] == "X Y R90"
