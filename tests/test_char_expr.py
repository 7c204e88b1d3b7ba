"""Liberty function tests"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from char import expr  # noqa: E402


def table(text, pins):
    """Truth table of text, one output bit per input state, the first pin slowest."""
    tree = expr.parse(text)
    return [expr.evaluate(tree, state) for state in expr.states(pins)]


def reference(function, pins):
    return [int(bool(function(**state))) for state in expr.states(pins)]


# Operators and constants.

@pytest.mark.parametrize("text, function", [
    ("A", lambda A: A),
    ("!A", lambda A: not A),
    ("!!A", lambda A: A),
    ("A&1", lambda A: A),
    ("A&0", lambda A: 0),
    ("A|0", lambda A: A),
    ("A|1", lambda A: 1),
    ("1^A", lambda A: not A),
    ("!0&A", lambda A: A),
    ("(A)", lambda A: A),
    (" ( ! A ) ", lambda A: not A),
])
def test_one_pin(text, function):
    assert table(text, ["A"]) == reference(function, ["A"])


def test_constants_alone():
    assert expr.evaluate(expr.parse("1"), {}) == 1
    assert expr.evaluate(expr.parse("0"), {}) == 0
    assert expr.names(expr.parse("1")) == set()


@pytest.mark.parametrize("text, function", [
    ("A&B", lambda A, B: A and B),
    ("A|B", lambda A, B: A or B),
    ("A^B", lambda A, B: A != B),
    ("!(A^B)", lambda A, B: A == B),
    ("!(A&B)", lambda A, B: not (A and B)),
    ("!A|!B", lambda A, B: not (A and B)),
    ("A^B^A", lambda A, B: B),
])
def test_two_pins(text, function):
    assert table(text, ["A", "B"]) == reference(function, ["A", "B"])


# Precedence: each case gives another truth table if parsed the wrong way.

@pytest.mark.parametrize("text, function, wrong", [
    ("!A&B", lambda A, B, C: (not A) and B, lambda A, B, C: not (A and B)),
    ("!A|B", lambda A, B, C: (not A) or B, lambda A, B, C: not (A or B)),
    ("A|B&C", lambda A, B, C: A or (B and C), lambda A, B, C: (A or B) and C),
    ("A&B|C", lambda A, B, C: (A and B) or C, lambda A, B, C: A and (B or C)),
    ("A|B^C", lambda A, B, C: A or (B != C), lambda A, B, C: (A or B) != C),
    ("A^B|C", lambda A, B, C: (A != B) or C, lambda A, B, C: A != (B or C)),
    ("(A|B)&C", lambda A, B, C: (A or B) and C, lambda A, B, C: A or (B and C)),
])
def test_precedence(text, function, wrong):
    pins = ["A", "B", "C"]
    assert reference(function, pins) != reference(wrong, pins)
    assert table(text, pins) == reference(function, pins)


XOR_OVER_AND = [
    ("A&B^C", lambda A, B, C: A and (B != C), lambda A, B, C: (A and B) != C),
    ("A^B&C", lambda A, B, C: (A != B) and C, lambda A, B, C: A != (B and C)),
]


@pytest.mark.parametrize("text, function, wrong", XOR_OVER_AND)
def test_xor_binds_tighter_than_and(text, function, wrong):
    pins = ["A", "B", "C"]
    assert reference(function, pins) != reference(wrong, pins)
    assert table(text, pins) == reference(function, pins)


def test_opensta_binds_xor_tighter_than_and(tmp_path):
    # Ask OpenSTA how it reads the two functions of XOR_OVER_AND.
    library = tmp_path / "precedence.lib"
    library.write_text("""library (precedence) {
  cell (wo_precedence) {
    area : 1;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (C) { direction : input; }
    pin (Y) { direction : output; function : "A&B^C"; }
    pin (Z) { direction : output; function : "A^B&C"; }
  }
}
""")
    script = tmp_path / "precedence.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell precedence/wo_precedence\nexit\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", str(script)], capture_output=True,
                          text=True, cwd=tmp_path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "Y output function=A*(B^C)" in proc.stdout
    assert "Z output function=(A^B)*C" in proc.stdout


def test_missing_pin_value_fails():
    with pytest.raises(expr.FunctionError, match="no value for pin B"):
        expr.evaluate(expr.parse("A&B"), {"A": 1})


# Garbled and unsupported functions.

@pytest.mark.parametrize("text", [
    "A &", "(A", "A $ B", "", "   ", "A)", "()", "!", "A B", "&A", "A||B", "A & (B | )",
    # Reject Liberty's other spellings too: +, *, ' and a space for AND.
    "A+B", "A*B", "A'",
])
def test_garbled_function_fails(text):
    with pytest.raises(expr.FunctionError):
        expr.parse(text)


# Side states and senses.

def test_xnor2_side_states():
    tree = expr.parse("!(A^B)")
    assert expr.sensitised(tree, "A", ["A", "B"]) == [({"B": 0}, "negative_unate"),
                                                       ({"B": 1}, "positive_unate")]
    assert expr.sensitised(tree, "B", ["A", "B"]) == [({"A": 0}, "negative_unate"),
                                                       ({"A": 1}, "positive_unate")]


def test_and2_side_state():
    tree = expr.parse("A&B")
    assert expr.sensitised(tree, "A", ["A", "B"]) == [({"B": 1}, "positive_unate")]
    assert expr.sensitised(tree, "B", ["A", "B"]) == [({"A": 1}, "positive_unate")]


def test_inverter_has_one_empty_side_state():
    tree = expr.parse("!A")
    assert expr.sensitised(tree, "A", ["A"]) == [({}, "negative_unate")]


def test_unate_pin_with_several_side_states():
    # Let A through when B or C is high: three side states, one sense.
    tree = expr.parse("!(A&(B|C))")
    found = expr.sensitised(tree, "A", ["A", "B", "C"])
    assert [side for side, _ in found] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]
    assert {sense for _, sense in found} == {"negative_unate"}


def test_constant_output_has_no_side_state():
    assert expr.sensitised(expr.parse("1"), "A", ["A"]) == []


def test_states_and_conditions():
    assert list(expr.states(["A", "B"])) == [{"A": 0, "B": 0}, {"A": 0, "B": 1},
                                             {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert expr.condition({"A": 1, "B": 0}) == "A&!B"
    assert expr.condition({}) == ""


# Hold states: the pin toggles and no output moves.

def committed(cell):
    """A cell's output trees and inputs from char/cells.toml."""
    from char import setup
    cells, _ = setup.cells()
    return [tree for _, tree in cells[cell]["functions"].values()], cells[cell]["inputs"]


@pytest.mark.parametrize("pin, held", [
    ("S", [{"A0": 0, "A1": 0}, {"A0": 1, "A1": 1}]),
    ("A0", [{"A1": 0, "S": 1}, {"A1": 1, "S": 1}]),
    ("A1", [{"A0": 0, "S": 0}, {"A0": 1, "S": 0}]),
])
def test_mux_hold_states(pin, held):
    trees, inputs = committed("wo_mux2tg_1")
    assert inputs == ["A0", "A1", "S"]
    assert expr.held(trees, pin, inputs) == held


@pytest.mark.parametrize("cell", ["wo_xnor2tg_1", "wo_fa14tg_1", "wo_inv_1", "wo_buf_2"])
def test_every_toggle_moves_an_output(cell):
    trees, inputs = committed(cell)
    assert inputs
    for pin in inputs:
        assert expr.held(trees, pin, inputs) == [], pin


def test_hold_needs_every_output_still():
    # Let A move Y while B = 1; Z follows B alone, so A holds both only while B = 0.
    trees = [expr.parse("A&B"), expr.parse("B")]
    assert expr.held(trees, "A", ["A", "B"]) == [{"B": 0}]
    assert expr.held(trees, "B", ["A", "B"]) == []
    # Let Z follow A: no state holds both.
    assert expr.held([expr.parse("A&B"), expr.parse("!A")], "A", ["A", "B"]) == []


def test_pin_outside_every_function_holds_in_every_state():
    assert expr.held([expr.parse("B")], "A", ["A", "B"]) == [{"B": 0}, {"B": 1}]
    assert expr.held([expr.parse("1")], "A", ["A"]) == [{}]
