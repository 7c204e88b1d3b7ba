"""Full adder device count tests"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "fa_count.py")
CASES = os.path.join(ROOT, "tests", "cases", "fa_count")


def run(*args, netlist=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_NETLIST"}
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = netlist
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                          timeout=30, env=env, cwd=ROOT)


def case(name):
    return os.path.join(CASES, name)


# Counts, reported whatever they are.

@pytest.mark.parametrize("name, devices", [
    ("fourteen.spice", 14), ("thirteen.spice", 13), ("fifteen.spice", 15),
    ("multiple.spice", 14), ("fingers_times_multiplier.spice", 14)])
def test_count(name, devices):
    proc = run(netlist=case(name))
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout == f"devices = {devices}\n"


def test_path_argument():
    proc = run(case("thirteen.spice"), netlist=case("fifteen.spice"))
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout == "devices = 13\n"


# Netlists it cannot count.

@pytest.mark.parametrize("name, message", [
    ("half_device.spice", ":3: X0: m=0.5 is no whole number"),
    ("zero_multiplier.spice", ":3: X0: m=0 is no whole number"),
    ("unread_width.spice", ":6: X3: w x is not a number"),
    ("negative_width.spice", ":6: X3: w -0.64u is not a number"),
    ("no_width.spice", ":6: X3: no w"),
    ("zero_width.spice", ":6: X3: w=0u draws no device"),
    ("garbled_wiring.spice", ":20: Cw2: wiring value 1.2.3 is not a number"),
    ("garbled.spice", ":6: X3: device line not of the form"),
    ("short_device.spice", ":6: device X3 has too few nodes"),
    ("unknown_model.spice", ":8: X5: unknown model wo_nmos"),
    ("diode.spice", ":18: D0: element of no known wiring or device kind"),
    ("no_ends.spice", ".subckt wo_fa14tg_1 has no .ends"),
    ("no_subckt.spice", "0 .subckt wo_fa14tg_1, not one")])
def test_bad_netlist_fails(name, message):
    proc = run(netlist=case(name))
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert message in proc.stderr


def test_missing_file_fails():
    proc = run(netlist=case("absent.spice"))
    assert proc.returncode == 1
    assert "cannot read" in proc.stderr and "absent.spice" in proc.stderr


def test_missing_variable_fails():
    proc = run()
    assert proc.returncode == 1
    assert "set SIGNOFF_NETLIST" in proc.stderr
