"""Pass output energy tests"""
import pathlib
import sys
import tomllib

import pytest

from test_char_second import (HALF_PERIOD_VALUES, copy_char, corner, extracted, half_period_control, models,
                              planted_verdict, print_values, square_wave)

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from char import libread, ngspice  # noqa: E402

CELL = "wo_fa14tg_1"
WIRE_PF = tomllib.loads((ROOT / "char/cells.toml").read_text())["unbuffered"][CELL]["wire_pf"]
PORTS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
LIBERTY = {"typ_1p20V_25C": ROOT / "lib/wovix_typ_1p20V_25C.lib",
           "slow_1p08V_125C": ROOT / "lib/wovix_slow_1p08V_125C.lib"}
# A moves S while B = CI = 0, and S = A; CO stays low.
WHEN = "!B&!CI"


def tables(path):
    """A to S rise_power and fall_power tables with the WHEN above, and S's loads."""
    pin = libread.parse(path.read_text()).one("cell", CELL).one("pin", "S")
    power = [g for g in pin.find("internal_power") if g.get("related_pin") == "A" and g.get("when") == WHEN]
    assert len(power) == 1, f"{path}: {len(power)} internal_power groups from A when {WHEN}"
    return power[0], libread.read_table(power[0].one("rise_power"))[1]


def liberty_edges(path, slew_ns, load_pf):
    """(rise, fall) internal energy of S from A at one point, in J."""
    power, _ = tables(path)
    return tuple(libread.lookup(libread.read_table(power.one(edge)), slew_ns, load_pf) * 1e-12
                 for edge in ("rise_power", "fall_power"))


def periodic_edges(folder, point, slew_ns, load_pf, other_pf, period):
    """(rise, fall) internal energy of S from one period of a square wave on A, in J.

    Each half period, from 50 ps before an input edge to 50 ps before the next, is one output
    edge: the mean of VDD's and VSS's energy in it less static power from the operating points.
    S's load is charged by A's source through the cell, so no part of its CV^2 is taken off.
    CO holds the table's smallest load, as in char/'s arc runs.
    """
    vdd = point["vdd"]
    wave, start, middle, stop = square_wave(vdd, slew_ns, period)
    lines = [f"* {CELL} energy of each S edge from A", *models(point), f".include {extracted(CELL)}",
             ".param low=0", f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", "Vpin_B B 0 0", "Vpin_CI CI 0 0",
             f"Vpin_A A 0 {wave}", f"Cload_S S 0 {load_pf}p", f"Cload_CO CO 0 {other_pf}p",
             f"Xcell {' '.join(PORTS)} {CELL}", *half_period_control(vdd, period, start, middle, stop)]
    found = print_values(ngspice.run(folder, "\n".join(lines), []), HALF_PERIOD_VALUES)
    # A is low in the second half of the period and high in the first.
    static = {"up": (found["vdd_high"], found["vss_high"]), "down": (found["vdd_low"], found["vss_low"])}

    def edge(half):
        vdd_static, vss_static = static[half]
        drawn = -vdd * (found[f"vdd_{half}"] - vdd_static * period / 2)
        returned = vdd * (found[f"vss_{half}"] - vss_static * period / 2)
        return (drawn + returned) / 2
    # A rises in the first half: S rises.
    return edge("up"), edge("down")


def edge_faults(liberty, periodic):
    """Edges of the Liberty further than 5 % from the periodic run's; empty if none."""
    return [f"{edge} {found * 1e15:.4f} fJ, periodic run {expected * 1e15:.4f} fJ"
            for edge, found, expected in zip(("rise", "fall"), liberty, periodic)
            if found != pytest.approx(expected, rel=0.05, abs=0)]


# Points where the two edges differ 2.5-fold or more; the largest load is max_capacitance.
POINTS = [
    pytest.param(("typ_1p20V_25C", 0.0966, -1, 10e-9), id="typ-0.0966ns-max"),
    pytest.param(("slow_1p08V_125C", 0.3294, -1, 10e-9), id="slow-0.3294ns-max"),
]


def measure_point(point, folder):
    name, slew_ns, index, period = point
    _, loads = tables(LIBERTY[name])
    load_pf, other_pf = loads[index], loads[0]
    periodic = periodic_edges(folder, corner(name), slew_ns, load_pf, other_pf, period)
    return name, slew_ns, load_pf, liberty_edges(LIBERTY[name], slew_ns, load_pf), periodic


@pytest.fixture(scope="module", params=POINTS)
def edges(request, tmp_path_factory):
    return measure_point(request.param, tmp_path_factory.mktemp("periodic"))


@pytest.fixture(scope="module")
def typical_edges(tmp_path_factory):
    return measure_point(POINTS[0].values[0], tmp_path_factory.mktemp("periodic"))


# The periodic run and char/'s edge runs share the physics but not the code: they differ in step
# control, in the static power subtracted, in the integration, and in each edge starting from a
# held state rather than a settled period. When written, the typical point gave Liberty rise
# 1.649 and fall 10.576 fJ against 1.658 and 10.575 from the periodic run (0.6 %), the slow one
# 3.470 and 8.547 against 3.470 and 8.547; half the load's CV^2 is 2.65 fJ at the typical point,
# so taking it off (the planted fault below) or swapping the edges misses by far more than 5 %.
def test_pass_edge_energy_matches_periodic_run(edges):
    name, slew_ns, load_pf, liberty, periodic = edges
    print(f"{name} at {slew_ns} ns, {load_pf * 1e3:.4f} fF: Liberty rise {liberty[0] * 1e15:.4f} "
          f"fall {liberty[1] * 1e15:.4f} fJ, periodic run rise {periodic[0] * 1e15:.4f} "
          f"fall {periodic[1] * 1e15:.4f} fJ")
    assert not edge_faults(liberty, periodic), edge_faults(liberty, periodic)


def copy_liberty(patch, name, slew_ns, folder):
    """wo_fa14tg_1's Liberty at one point from a copy of char/ with patch applied, or none."""
    extracted("wo_inv_1")
    # Put the point at the first slew; the restoring cell sets the loads, its own capacitance
    # taken at its largest load as in char/cells.toml.
    return copy_char(patch, [
        "[common]", "slew_ns = 0.0966", "load_pf = 0.0234",
        "[cell.wo_inv_1]", 'kind = "logic"', 'functions = { Y = "!A" }',
        "slews_ns = [0.0186, 0.0966]", "loads_pf = [0.001, 0.3]",
        f"[cell.{CELL}]", 'kind = "logic"', 'functions = { S = "A^B^CI", CO = "(A&B)|(CI&(A^B))" }',
        f"slews_ns = [{slew_ns}, {2 * slew_ns}]", "settle_ns = 1", "step_ps = 4",
        f"[unbuffered.{CELL}]", 'outputs = ["S", "CO"]', 'restoring_input = "wo_inv_1/A"',
        f"wire_pf = {WIRE_PF}", "wire_shares = [0.0, 1.0]"], CELL, name, folder, jobs=2)


# Planted fault at the typical point; the copy without a patch must pass there. When written, the
# fault gave rise -1.004 and fall 7.923 fJ.
@pytest.mark.parametrize("fault", ["as is", "char_pass_load_taken"])
def test_planted_pass_energy_fault_fails(fault, typical_edges, tmp_path):
    name, slew_ns, load_pf, _, periodic = typical_edges
    path = copy_liberty(None if fault == "as is" else fault, name, slew_ns, tmp_path)
    _, loads = tables(path)
    assert loads[-1] == pytest.approx(load_pf, rel=1e-4), f"the copy's max_capacitance is {loads[-1]} pF"
    planted = liberty_edges(path, slew_ns, loads[-1])
    faults = edge_faults(planted, periodic)
    print(f"{fault} at {name}: {faults}")
    planted_verdict(fault, faults, f" at {name}")
