"""Parasitic view tests"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "pex_view.py")
CASES = os.path.join(ROOT, "tests", "cases", "pex")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True,
                          text=True, timeout=30)


def case(name):
    return os.path.join(CASES, name)


def devices(text):
    return [l.split() for l in text.splitlines() if l[:1] in "XM"]


# Check.

def test_tied_passes():
    proc = run("check", case("tied.spice"))
    assert proc.returncode == 0, proc.stderr


def test_floating_wells_fail():
    proc = run("check", case("floating_wells.spice"))
    assert proc.returncode == 1
    assert "X0: body on internal node w_n41_328.t0" in proc.stderr
    assert "X1: body on internal node w_n41_n27.t0" in proc.stderr


# One bad device, first or last in the list of files.
@pytest.mark.parametrize("names", [["internal_nmos_body.spice", "tied.spice"],
                                   ["tied.spice", "internal_nmos_body.spice"]])
def test_one_internal_body_fails(names):
    proc = run("check", *map(case, names))
    assert proc.returncode == 1
    assert proc.stderr.count("body on internal node") == 1
    assert "X1: body on internal node sub" in proc.stderr


def test_pre_layout_one_fails():
    proc = run("check", case("no_pre_layout.spice"))
    assert proc.returncode == 1
    assert "X0: no pre_layout=0" in proc.stderr
    assert "X1" not in proc.stderr


@pytest.mark.parametrize("name, says", [
    ("no_ends.spice", "has no .ends"),
    ("short_device.spice", "device X0 has too few nodes"),
    ("absent.spice", "cannot read"),
])
def test_garbled_or_missing_fails(name, says):
    proc = run("check", case(name))
    assert proc.returncode == 1
    assert says in proc.stderr


# Tie.

def test_tie_floating_wells(tmp_path):
    out = tmp_path / "out.spice"
    proc = run("tie", case("floating_wells.spice"), "-o", out)
    assert proc.returncode == 0, proc.stderr
    text = out.read_text()
    pmos, nmos = devices(text)
    assert pmos[4] == "VDD" and pmos[-1] == "pre_layout=0"
    assert nmos[4] == "VSS" and nmos[-1] == "pre_layout=0"
    # Drop the well resistor; move caps to node 0 onto VSS.
    assert "1856" not in text
    assert "C1 Y VSS 0.16f" in text
    assert "C2 VDD VSS 0.13f" in text
    assert "C3 A Y 0" in text
    assert not [l for l in devices(text) + [l.split() for l in text.splitlines()
                                            if l[:1] in "RC"] if "0" in l[1:3]]
    assert run("check", out).returncode == 0


def test_tie_replaces_pre_layout(tmp_path):
    out = tmp_path / "out.spice"
    assert run("tie", case("no_pre_layout.spice"), "-o", out).returncode == 0
    pmos, nmos = devices(out.read_text())
    assert [w for w in pmos if w.startswith("pre_layout")] == ["pre_layout=0"]
    assert [w for w in nmos if w.startswith("pre_layout")] == ["pre_layout=0"]


def test_tie_joins_continued_lines(tmp_path):
    out = tmp_path / "out.spice"
    assert run("tie", case("continued.spice"), "-o", out).returncode == 0
    pmos, nmos = devices(out.read_text())
    assert pmos[1:6] == ["Y", "A", "VDD", "VDD", "sg13_lv_pmos"]
    assert nmos[1:6] == ["Y", "A", "VSS", "VSS", "sg13_lv_nmos"]


@pytest.mark.parametrize("name, says", [
    ("shared_body.spice", "net well is the body of both NMOS and PMOS"),
    ("no_vdd_port.spice", "has no port VDD"),
    ("no_ends.spice", "has no .ends"),
])
def test_tie_refuses(tmp_path, name, says):
    out = tmp_path / "out.spice"
    proc = run("tie", case(name), "-o", out)
    assert proc.returncode == 1
    assert says in proc.stderr
    assert not out.exists()
