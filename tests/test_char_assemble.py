"""Liberty assembly tests"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from char import assemble, expr  # noqa: E402
from char.combinational import CharError  # noqa: E402


def edge(delay, transition, energy):
    return {"delay": np.array(delay, dtype=float), "transition": np.array(transition, dtype=float),
            "energy": np.array(energy, dtype=float)}


# Make SLOW slower at (0,0) and (1,1) of a 2 x 2 grid, FAST at (0,1) and (1,0).
SLOW = edge([[0.30, 0.10], [0.20, 0.60]], [[0.031, 0.032], [0.033, 0.034]],
            [[5.0, 1.0], [1.0, 1.0]])
FAST = edge([[0.20, 0.40], [0.50, 0.10]], [[0.041, 0.042], [0.043, 0.044]],
            [[1.0, 7.0], [1.0, 2.0]])
DELAY = [[0.30, 0.40], [0.50, 0.60]]
TRANSITION = [[0.031, 0.042], [0.043, 0.034]]
ENERGY = [[5.0, 7.0], [1.0, 2.0]]


# Slowest side state.

@pytest.mark.parametrize("states", [[SLOW, FAST], [FAST, SLOW]], ids=["slow first", "slow last"])
def test_slowest_per_entry(states):
    found = assemble.slowest(states)
    assert found["delay"].tolist() == DELAY
    # Take the transition from the state whose delay was taken.
    assert found["transition"].tolist() == TRANSITION
    assert found["energy"].tolist() == ENERGY


def test_slowest_of_three_states():
    third = edge([[0.10, 0.10], [0.10, 0.70]], [[0.051] * 2] * 2, [[0.0] * 2] * 2)
    for states in ([SLOW, FAST, third], [third, FAST, SLOW], [FAST, third, SLOW]):
        found = assemble.slowest(states)
        assert found["delay"].tolist() == [[0.30, 0.40], [0.50, 0.70]]
        assert found["transition"].tolist() == [[0.031, 0.042], [0.043, 0.051]]


def test_slowest_of_one_state_is_that_state():
    found = assemble.slowest([SLOW])
    for key in ("delay", "transition", "energy"):
        assert found[key].tolist() == SLOW[key].tolist()


def test_slowest_of_no_state_fails():
    with pytest.raises(ValueError):
        assemble.slowest([])


# Timing groups.

def result(rise, fall):
    return {"rise": rise, "fall": fall}


def test_inverter_gives_one_arc_without_when():
    arcs = [({}, "negative_unate", result(SLOW, FAST))]
    groups = assemble.timing_groups("A", "Y", arcs, expr.sensitised(expr.parse("!A"), "A", ["A"]))
    assert len(groups) == 1
    group = groups[0]
    assert (group["related_pin"], group["sense"], group["when"]) == ("A", "negative_unate", None)
    assert group["rise"]["delay"].tolist() == SLOW["delay"].tolist()
    assert group["fall"]["delay"].tolist() == FAST["delay"].tolist()


@pytest.mark.parametrize("order", [1, -1], ids=["slow first", "slow last"])
def test_unate_pin_with_two_side_states_gives_one_arc(order):
    # A moves Y only while B differs from C: two side states that no literal holds.
    expected = expr.sensitised(expr.parse("A&(B^C)"), "A", ["A", "B", "C"])
    arcs = [({"B": 0, "C": 1}, "positive_unate", result(SLOW, FAST)),
            ({"B": 1, "C": 0}, "positive_unate", result(FAST, SLOW))][::order]
    groups = assemble.timing_groups("A", "Y", arcs, expected)
    assert len(groups) == 1
    assert (groups[0]["sense"], groups[0]["when"]) == ("positive_unate", None)
    for key in ("rise", "fall"):
        assert groups[0][key]["delay"].tolist() == DELAY
        assert groups[0][key]["transition"].tolist() == TRANSITION


# The mux: X = S ? A1 : A0.

MUX = expr.parse("(S&A1)|(!S&A0)")
MUX_INPUTS = ["A0", "A1", "S"]


def mux_arcs(pin, results):
    """The sensitised side states of pin, each with the result named by its condition."""
    return [(side, sense, results[expr.condition(side)])
            for side, sense in expr.sensitised(MUX, pin, MUX_INPUTS)]


# Both senses: the xnor's A and the mux's S. The first state is slower rising, the second falling.
TWO_SENSES = [
    ("!(A^B)", ["A", "B"], "A", "Y", {"!B": "negative_unate", "B": "positive_unate"}),
    ("(S&A1)|(!S&A0)", MUX_INPUTS, "S", "X", {"!A0&A1": "positive_unate", "A0&!A1": "negative_unate"}),
]


@pytest.mark.parametrize("order", [1, -1], ids=["first state first", "second state first"])
@pytest.mark.parametrize("function, inputs, pin, output, senses", TWO_SENSES, ids=["xnor A", "mux S"])
def test_two_senses_give_arc_per_side_state_and_non_unate(function, inputs, pin, output, senses, order):
    found = expr.sensitised(expr.parse(function), pin, inputs)
    slower_rising, slower_falling = senses
    results = {slower_rising: result(SLOW, FAST), slower_falling: result(FAST, SLOW)}
    arcs = [(side, sense, results[expr.condition(side)]) for side, sense in found][::order]
    groups = assemble.timing_groups(pin, output, arcs, found)
    assert len(groups) == 3
    by_when = {group["when"]: group for group in groups}
    assert set(by_when) == {*senses, None}
    for when, sense in senses.items():
        assert by_when[when]["sense"] == sense
    assert by_when[slower_rising]["rise"]["delay"].tolist() == SLOW["delay"].tolist()
    assert by_when[slower_falling]["rise"]["delay"].tolist() == FAST["delay"].tolist()
    worst = by_when[None]
    assert groups[-1] is worst
    assert worst["sense"] == "non_unate"
    for key in ("rise", "fall"):
        assert worst[key]["delay"].tolist() == DELAY
        assert worst[key]["transition"].tolist() == TRANSITION
        assert worst[key]["energy"].tolist() == ENERGY


@pytest.mark.parametrize("pin, when", [("A0", "!S"), ("A1", "S")])
@pytest.mark.parametrize("order", [1, -1], ids=["slow first", "slow last"])
def test_mux_data_pin_gives_arc_when_select_and_default(pin, when, order):
    expected = expr.sensitised(MUX, pin, MUX_INPUTS)
    other = {"A0": "A1", "A1": "A0"}[pin]
    arcs = mux_arcs(pin, {f"!{other}&{when}": result(SLOW, FAST),
                          f"{other}&{when}": result(FAST, SLOW)})[::order]
    groups = assemble.timing_groups(pin, "X", arcs, expected)
    assert [(g["when"], g["sense"]) for g in groups] == [(when, "positive_unate"), (None, "positive_unate")]
    for group in groups:
        for key in ("rise", "fall"):
            assert group[key]["delay"].tolist() == DELAY
            assert group[key]["transition"].tolist() == TRANSITION


def test_mux_select_with_a_state_missing_fails():
    expected = expr.sensitised(MUX, "S", MUX_INPUTS)
    arcs = [({"A0": 0, "A1": 1}, "positive_unate", result(SLOW, FAST))]
    with pytest.raises(CharError, match=r"S to X: no arc for side state A0&!A1 \(negative_unate\)"):
        assemble.timing_groups("S", "X", arcs, expected)


@pytest.mark.parametrize("side", [{"A0": 2, "A1": 0}, {"A0": 1, "B": 0}, {"A0": 1}, {"A0": "1", "A1": 0}],
                         ids=["value 2", "unknown pin", "pin missing", "text value"])
def test_mux_select_with_a_garbled_state_fails(side):
    expected = expr.sensitised(MUX, "S", MUX_INPUTS)
    arcs = [({"A0": 0, "A1": 1}, "positive_unate", result(SLOW, FAST)),
            (side, "negative_unate", result(FAST, SLOW))]
    with pytest.raises(CharError, match="S to X: side state .* is not a 0/1 state of A0, A1"):
        assemble.timing_groups("S", "X", arcs, expected)


def test_mux_select_with_a_wrong_sense_fails():
    expected = expr.sensitised(MUX, "S", MUX_INPUTS)
    arcs = [({"A0": 0, "A1": 1}, "positive_unate", result(SLOW, FAST)),
            ({"A0": 1, "A1": 0}, "positive_unate", result(FAST, SLOW))]
    with pytest.raises(CharError, match=r"no arc for side state A0&!A1 \(negative_unate\)"):
        assemble.timing_groups("S", "X", arcs, expected)


def test_mux_select_with_a_state_twice_fails():
    expected = expr.sensitised(MUX, "S", MUX_INPUTS)
    arcs = mux_arcs("S", {"!A0&A1": result(SLOW, FAST), "A0&!A1": result(FAST, SLOW)})
    with pytest.raises(CharError, match="given twice"):
        assemble.timing_groups("S", "X", arcs + arcs[:1], expected)


@pytest.mark.parametrize("sides, found", [
    ([{"A1": 0, "S": 0}, {"A1": 1, "S": 0}], {"S": 0}),
    ([{"A1": 1, "S": 0}, {"A1": 0, "S": 0}], {"S": 0}),
    ([{"B": 1}], {"B": 1}),
    ([{"B": 0, "C": 1}, {"B": 1, "C": 0}], None),
    ([{}], None)], ids=["two states", "two states reversed", "one state", "no shared literal", "no side"])
def test_cube_of_side_states(sides, found):
    assert assemble.cube(sides) == found


# Cell model.

def inverter_inputs(rise_capacitance, fall_capacitance):
    """An inverter's set-up and its leakage and capacitance results, without its arc."""
    cell = {"name": "wo_inv_1", "kind": "logic", "inputs": ["A"],
            "functions": {"Y": ("!A", expr.parse("!A"))},
            "slews_ns": [0.0186, 0.174], "loads_pf": [0.001, 0.039]}
    results = {
        ("leakage",): [{"state": {"A": 0}, "outputs": {"Y": 1}, "power_pw": 30.0},
                       {"state": {"A": 1}, "outputs": {"Y": 0}, "power_pw": 70.0}],
        ("capacitance",): {"A": {"rise": rise_capacitance, "fall": fall_capacitance}},
    }
    return cell, results


def inverter(rise_capacitance, fall_capacitance):
    cell, results = inverter_inputs(rise_capacitance, fall_capacitance)
    results[("arc", "Y", "A", (), "negative_unate")] = result(SLOW, FAST)
    return assemble.cell_model(cell, 4.8384, results)


@pytest.mark.parametrize("rise, fall", [(0.003, 0.002), (0.002, 0.003)])
def test_pin_capacitance_is_the_larger_edge(rise, fall):
    model = inverter(rise, fall)
    pin = model["pins"][0]
    assert (pin["name"], pin["capacitance"]) == ("A", 0.003)
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (rise, fall)
    assert pin["max_transition"] == 0.174


def test_leakage_states_and_mean():
    model = inverter(0.003, 0.002)
    assert [entry["when"] for entry in model["leakage"]] == ["!A&Y", "A&!Y"]
    assert model["cell_leakage"] == pytest.approx(50.0)
    output = model["pins"][1]
    assert (output["max_capacitance"], output["min_capacitance"]) == (0.039, 0.001)
    assert [group["sense"] for group in output["timing"]] == ["negative_unate"]


@pytest.mark.parametrize("kind", ["tap", "fill"])
def test_cell_without_devices(kind):
    model = assemble.cell_model({"name": "wo_x", "kind": kind}, 0.5, {})
    assert (model["cell_leakage"], model["pins"], model["leakage"]) == (0.0, [], [])


def test_missing_arc_result_fails():
    cell, results = inverter_inputs(0.003, 0.003)
    with pytest.raises(CharError, match="no result for A to Y alone"):
        assemble.cell_model(cell, 4.8384, results)


def mux_leakage(states):
    cell = {"name": "wo_mux2tg_1", "kind": "logic", "inputs": MUX_INPUTS,
            "functions": {"X": ("(S&A1)|(!S&A0)", MUX)}, "slews_ns": [0.0186, 0.174], "loads_pf": [0.001, 0.039]}
    entries = [{"state": state, "outputs": {"X": 0}, "power_pw": 100.0} for state in states]
    return assemble.cell_model(cell, 14.5152, {("leakage",): entries, ("capacitance",): {}})


def test_mux_leakage_with_a_state_missing_fails():
    states = list(expr.states(MUX_INPUTS))
    with pytest.raises(CharError, match="wo_mux2tg_1 leakage: no figure for state A0&!A1&S"):
        mux_leakage(states[:5] + states[6:])


@pytest.mark.parametrize("garbled", [{"A0": 1, "A1": 0, "S": 2}, {"A0": 1, "A1": 0}, {"A0": 1, "A1": 0, "T": 1}],
                         ids=["value 2", "pin missing", "unknown pin"])
def test_mux_leakage_with_a_garbled_state_fails(garbled):
    states = list(expr.states(MUX_INPUTS))
    with pytest.raises(CharError, match="wo_mux2tg_1 leakage: state .* is not a 0/1 state of A0, A1, S"):
        mux_leakage(states[:5] + [garbled] + states[6:])


def test_mux_leakage_with_a_state_twice_fails():
    states = list(expr.states(MUX_INPUTS))
    with pytest.raises(CharError, match="given twice"):
        mux_leakage(states + states[:1])


# Input pin power: one group per hold state.

MUX_CELL = {"name": "wo_mux2tg_1", "kind": "logic", "inputs": MUX_INPUTS,
            "functions": {"X": ("(S&A1)|(!S&A0)", MUX)}, "slews_ns": [0.0186, 0.174], "loads_pf": [0.001, 0.039]}


def hold_entry(state, rise, fall):
    return {"state": state, "rise": np.array(rise, dtype=float), "fall": np.array(fall, dtype=float)}


# Each pin's groups in the order of expr.held: when, rise and fall.
HOLD_FIGURES = {
    "A0": [("!A1&S", [0.01, 0.02], [0.03, 0.04]), ("A1&S", [0.11, 0.12], [0.13, 0.14])],
    "A1": [("!A0&!S", [1.01, 1.02], [1.03, 1.04]), ("A0&!S", [1.11, 1.12], [1.13, 1.14])],
    "S": [("!A0&!A1", [2.01, 2.02], [2.03, 2.04]), ("A0&A1", [2.11, 2.12], [2.13, 2.14])]}


def mux_results():
    """Every result of wo_mux2tg_1 on a 2 x 2 grid, input power figures unequal by state and edge."""
    results = {("leakage",): [{"state": state, "outputs": {"X": expr.evaluate(MUX, state)}, "power_pw": 100.0}
                              for state in expr.states(MUX_INPUTS)],
               ("capacitance",): {pin: {"rise": 0.002, "fall": 0.0021} for pin in MUX_INPUTS}}
    for pin in MUX_INPUTS:
        for side, sense in expr.sensitised(MUX, pin, MUX_INPUTS):
            results[("arc", "X", pin, tuple(side.items()), sense)] = result(SLOW, FAST)
    for pin, figures in HOLD_FIGURES.items():
        results[("input_power", pin)] = [hold_entry(side, rise, fall) for side, (_, rise, fall)
                                         in zip(expr.held([MUX], pin, MUX_INPUTS), figures)]
    return results


def test_mux_input_power_groups():
    model = assemble.cell_model(MUX_CELL, 14.5152, mux_results())
    pins = {pin["name"]: pin for pin in model["pins"]}
    found = {name: [(g["when"], g["rise"].tolist(), g["fall"].tolist()) for g in pins[name]["power"]]
             for name in MUX_INPUTS}
    assert found == HOLD_FIGURES
    assert "power" not in pins["X"]


def test_mux_input_power_in_any_order():
    results = mux_results()
    results[("input_power", "S")] = results[("input_power", "S")][::-1]
    groups = assemble.input_power(MUX_CELL, "S", results)
    assert [(g["when"], g["rise"].tolist()) for g in groups] == [("!A0&!A1", [2.01, 2.02]), ("A0&A1", [2.11, 2.12])]


def test_inverter_has_no_input_power():
    cell, results = inverter_inputs(0.003, 0.003)
    assert assemble.input_power(cell, "A", results) == []


def test_input_power_where_every_toggle_moves_fails():
    cell, results = inverter_inputs(0.003, 0.003)
    results[("input_power", "A")] = [hold_entry({}, [1.0, 1.0], [1.0, 1.0])]
    with pytest.raises(CharError, match="wo_inv_1 A input power: state alone moves an output"):
        assemble.input_power(cell, "A", results)


def test_mux_input_power_missing_fails():
    results = mux_results()
    del results[("input_power", "S")]
    with pytest.raises(CharError, match="wo_mux2tg_1: no input power result for S"):
        assemble.cell_model(MUX_CELL, 14.5152, results)


def test_mux_input_power_state_missing_fails():
    results = mux_results()
    results[("input_power", "S")] = results[("input_power", "S")][1:]
    with pytest.raises(CharError, match="S input power: no figure for state !A0&!A1"):
        assemble.input_power(MUX_CELL, "S", results)


def test_mux_input_power_state_twice_fails():
    results = mux_results()
    results[("input_power", "S")] += results[("input_power", "S")][:1]
    with pytest.raises(CharError, match="S input power: state !A0&!A1 given twice"):
        assemble.input_power(MUX_CELL, "S", results)


def test_mux_input_power_moving_state_fails():
    results = mux_results()
    results[("input_power", "S")].append(hold_entry({"A0": 0, "A1": 1}, [1.0, 1.0], [1.0, 1.0]))
    with pytest.raises(CharError, match="S input power: state !A0&A1 moves an output"):
        assemble.input_power(MUX_CELL, "S", results)


@pytest.mark.parametrize("state", [{"A0": 2, "A1": 2}, {"A0": 1, "S": 1}, {"A0": 1}, {"A0": "1", "A1": "1"},
                                   {"A0": 1, "A1": 1, "S": 0}, None],
                         ids=["value 2", "own pin", "pin missing", "text value", "pin too many", "no state"])
def test_mux_input_power_garbled_state_fails(state):
    results = mux_results()
    results[("input_power", "S")][1] = hold_entry(state, [1.0, 1.0], [1.0, 1.0])
    with pytest.raises(CharError, match=r"S input power: state .* is not a 0/1 state of A0, A1"):
        assemble.input_power(MUX_CELL, "S", results)


@pytest.mark.parametrize("rise, fall", [([1.0], [1.0, 1.0]), ([1.0, 1.0], [1.0, 1.0, 1.0]),
                                        ([1.0, float("nan")], [1.0, 1.0]), ([1.0, 1.0], [])],
                         ids=["rise short", "fall long", "not finite", "fall empty"])
def test_mux_input_power_garbled_figures_fail(rise, fall):
    results = mux_results()
    results[("input_power", "S")][0] = hold_entry({"A0": 0, "A1": 0}, rise, fall)
    with pytest.raises(CharError, match="S input power: (rise|fall) of !A0&!A1 is not 2 finite values"):
        assemble.input_power(MUX_CELL, "S", results)


def test_mux_input_power_entry_not_a_record_fails():
    results = mux_results()
    results[("input_power", "S")][0] = ({"A0": 0, "A1": 0}, [1.0, 1.0], [1.0, 1.0])
    with pytest.raises(CharError, match="S input power: state None is not a 0/1 state"):
        assemble.input_power(MUX_CELL, "S", results)
