"""Input pin power tests"""
import pathlib
import sys

import pytest

from test_char_second import (HALF_PERIOD_VALUES, copy_char, corner, extracted, half_period_control, models,
                              planted_verdict, print_values, square_wave)

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from char import libread, ngspice, setup  # noqa: E402

CELL = "wo_mux2tg_1"
PORTS = ["A0", "A1", "S", "X", "VDD", "VSS"]
TYPICAL = ROOT / "lib/wovix_typ_1p20V_25C.lib"
# S toggles while A0 = A1 = 0: X holds low.
WHEN = "!A0&!A1"
CORNER, SLEW_NS, PERIOD = "typ_1p20V_25C", 0.0186, 4e-9


def liberty_edges(path, slew_ns):
    """(rise, fall) energy of S's hold group WHEN at a slew of its index, in J; X's least load in pF."""
    cell = libread.parse(path.read_text()).one("cell", CELL)
    power = [g for g in cell.one("pin", "S").find("internal_power") if g.get("when") == WHEN]
    assert len(power) == 1, f"{path}: {len(power)} internal_power groups on S when {WHEN}"
    edges = []
    for kind in ("rise_power", "fall_power"):
        table = power[0].one(kind)
        assert table.args == ["passive_energy_7"] and table.get("index_2") is None, f"{path}: S {kind}"
        index = libread.numbers(table.get("index_1")[0])
        rows = [libread.numbers(r) for r in table.get("values", [])]
        assert len(rows) == 1 and len(rows[0]) == len(index), f"{path}: S {kind} values {rows}"
        found = [k for k, slew in enumerate(index) if slew == pytest.approx(slew_ns, rel=1e-6)]
        assert len(found) == 1, f"{path}: S {kind}: {slew_ns} ns is not on the index {index}"
        edges.append(rows[0][found[0]] * 1e-12)
    return tuple(edges), float(cell.one("pin", "X").get("min_capacitance"))


def periodic_edges(folder, point, slew_ns, load_pf, period):
    """(rise, fall) energy of S's edges from one period of a square wave on S, in J; X's worst, in V.

    Each half period, from 50 ps before an S edge to 50 ps before the next, is one input edge: the
    mean of VDD's and VSS's energy in it, less static power from the operating points of S low
    and S high, split at S's 50 % point. X holds, so no load energy is taken off.
    """
    vdd = point["vdd"]
    netlist = extracted(CELL)
    assert setup.ports(netlist, CELL) == PORTS, f"{netlist}: ports {setup.ports(netlist, CELL)}"
    wave, start, middle, stop = square_wave(vdd, slew_ns, period)
    control = half_period_control(vdd, period, start, middle, stop)
    # Measure X's highest level over the period too.
    control.insert(control.index(".endc"), f"meas tran x_high max v(X) from={start:.6g} to={stop:.6g}")
    lines = [f"* {CELL} energy of each S edge with A0 = A1 = 0", *models(point), f".include {netlist}",
             ".param low=0", f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", "Vpin_A0 A0 0 0", "Vpin_A1 A1 0 0",
             f"Vpin_S S 0 {wave}", f"Cload_X X 0 {load_pf}p", f"Xcell {' '.join(PORTS)} {CELL}", *control]
    found = print_values(ngspice.run(folder, "\n".join(lines), []), HALF_PERIOD_VALUES + ["x_high"])
    ramp = slew_ns * 1e-9 / 0.6
    # S crosses 50 % half a ramp after each edge starts, 50 ps after its half begins.
    before, after = 0.05e-9 + ramp / 2, period / 2 - 0.05e-9 - ramp / 2
    static = {"up": ((found["vdd_low"], found["vss_low"]), (found["vdd_high"], found["vss_high"])),
              "down": ((found["vdd_high"], found["vss_high"]), (found["vdd_low"], found["vss_low"]))}

    def edge(half):
        (vdd_before, vss_before), (vdd_after, vss_after) = static[half]
        drawn = -vdd * (found[f"vdd_{half}"] - vdd_before * before - vdd_after * after)
        returned = vdd * (found[f"vss_{half}"] - vss_before * before - vss_after * after)
        return (drawn + returned) / 2
    # S rises in the first half.
    return edge("up"), edge("down"), found["x_high"]


def edge_faults(liberty, periodic):
    """Edges of the Liberty further than 1 % from the periodic run's; empty if none."""
    return [f"{edge} {found * 1e15:.4f} fJ, periodic run {expected * 1e15:.4f} fJ"
            for edge, found, expected in zip(("rise", "fall"), liberty, periodic)
            if found != pytest.approx(expected, rel=0.01, abs=0)]


@pytest.fixture(scope="module")
def periodic(tmp_path_factory):
    point = corner(CORNER)
    _, load_pf = liberty_edges(TYPICAL, SLEW_NS)
    rise, fall, x_high = periodic_edges(tmp_path_factory.mktemp("periodic"), point, SLEW_NS, load_pf, PERIOD)
    assert x_high < 0.1 * point["vdd"], f"X rises to {x_high:.4g} V while S toggles with {WHEN}"
    return rise, fall


# The periodic run and char/'s input power runs share the physics but not the code: they differ
# in step control, in the static power subtracted, in the integration, and in each edge starting
# from a held state rather than a settled period. When written, char/ gave rise 2.5151 and fall
# 2.8011 fJ against 2.5127 and 2.7987 from the periodic run (0.1 %; periods of 2 and 8 ns moved
# the run by 0.3 % at most), and X stayed below 8 mV. The edges differ by 11 % at this slew, so
# swapped edges miss by far more than 1 %.
def test_input_power_matches_periodic_run(periodic):
    liberty, _ = liberty_edges(TYPICAL, SLEW_NS)
    print(f"Liberty rise {liberty[0] * 1e15:.4f} fall {liberty[1] * 1e15:.4f} fJ, periodic run "
          f"rise {periodic[0] * 1e15:.4f} fall {periodic[1] * 1e15:.4f} fJ")
    assert not edge_faults(liberty, periodic), edge_faults(liberty, periodic)


def copy_liberty(patch, name, slew_ns, folder):
    """wo_mux2tg_1's Liberty at one point from a copy of char/ with patch applied, or none."""
    # Put the point at the first slew of a 2 x 2 grid whose least load is the committed one.
    return copy_char(patch, ["[common]", "slew_ns = 0.0966", "load_pf = 0.0234", f"[cell.{CELL}]", 'kind = "logic"',
                             'functions = { X = "(!S&A0)|(S&A1)" }', f"slews_ns = [{slew_ns}, {2 * slew_ns}]",
                             "loads_pf = [0.001, 0.002]"], CELL, name, folder, jobs=2)


# Planted fault; the copy without a patch must pass. When written, the swapped copy gave rise
# 2.8011 and fall 2.5151 fJ (11 % and 10 % off), the copy as is 2.5151 and 2.8011.
@pytest.mark.parametrize("fault", ["as is", "char_input_power_swapped"])
def test_planted_input_power_fault_fails(fault, periodic, tmp_path):
    path = copy_liberty(None if fault == "as is" else fault, CORNER, SLEW_NS, tmp_path)
    planted, load_pf = liberty_edges(path, SLEW_NS)
    assert load_pf == 0.001, f"the copy's min_capacitance is {load_pf} pF"
    faults = edge_faults(planted, periodic)
    print(f"{fault}: rise {planted[0] * 1e15:.4f} fall {planted[1] * 1e15:.4f} fJ: {faults}")
    planted_verdict(fault, faults)


# Held outputs.

@pytest.mark.parametrize("level, wave, moved", [
    (0, [0.0, 0.119, 0.0], False), (0, [0.0, 0.121, 0.0], True), (0, [0.0, -0.121, 0.0], True),
    (1, [1.2, 1.081, 1.2], False), (1, [1.2, 1.079, 1.2], True), (1, [1.2, 1.321, 1.2], True),
    (0, [0.0, float("nan"), 0.0], True)],
                         ids=["low under", "low past", "low below", "high under", "high past", "high above", "not a number"])
def test_held_output_limit(level, wave, moved):
    from char import combinational
    if moved:
        with pytest.raises(combinational.CharError, match="X moves .* more than 10 % of VDD"):
            combinational.held_output(wave, level, 1.2, "X")
    else:
        combinational.held_output(wave, level, 1.2, "X")


def mux_setup(function):
    from char import expr
    return {"name": CELL, "inputs": ["A0", "A1", "S"], "functions": {"X": (function, expr.parse(function))},
            "slews_ns": [SLEW_NS], "loads_pf": [0.001]}


# A set-up whose function leaves S no part: char/ runs S with A0 = 0, A1 = 1 as a hold state,
# the cell's X follows S, and the run fails. The true function's hold state passes.
@pytest.mark.parametrize("function, side, moved", [("A0|(A1&S&!S)", {"A0": 0, "A1": 1}, True),
                                                   ("(!S&A0)|(S&A1)", {"A0": 0, "A1": 0}, False)],
                         ids=["X moves", "X holds"])
def test_input_power_run_with_a_moving_output_fails(function, side, moved, tmp_path):
    from char import combinational
    netlist = extracted(CELL).resolve()
    cell = mux_setup(function)
    arguments = (cell, dict(corner(CORNER), name=CORNER), netlist, PORTS, "S", [side], tmp_path / "power")
    if moved:
        with pytest.raises(combinational.CharError, match=r"S rising !A0&A1 slew 0: X moves .* more than 10 %"):
            combinational.input_power_job(*arguments)
    else:
        found = combinational.input_power_job(*arguments)
        assert [entry["state"] for entry in found] == [side]
        assert found[0]["rise"][0] > 0 and found[0]["fall"][0] > 0
