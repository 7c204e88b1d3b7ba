"""Unbuffered output set-up tests"""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from char import libread, setup  # noqa: E402

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SHARES = "[0.0, 0.5, 1.0]"
GOOD = {"outputs": '["S"]', "restoring_input": '"wo_inv_1/A"', "wire_pf": "0.00085",
        "wire_shares": SHARES}


def config(tmp_path, pass_entry=GOOD, cell_extra="", unbuffered_name="wo_pass"):
    """A two-cell set-up: a restoring inverter and a pass cell with one unbuffered output."""
    lines = ["[common]", "slew_ns = 0.0966", "load_pf = 0.0234",
             "[cell.wo_inv_1]", 'kind = "logic"', 'functions = { Y = "!A" }',
             "slews_ns = [0.0186, 0.0966]", "loads_pf = [0.001, 0.0234]",
             "[cell.wo_pass]", 'kind = "logic"', 'functions = { S = "A^B" }',
             "slews_ns = [0.0186, 0.0966]", cell_extra,
             f"[unbuffered.{unbuffered_name}]",
             *(f"{key} = {value}" for key, value in pass_entry.items()), ""]
    path = tmp_path / "cells.toml"
    path.write_text("\n".join(lines))
    return path


def test_good_set_up(tmp_path):
    cells, _ = setup.cells(config(tmp_path))
    entry = cells["wo_pass"]["unbuffered"]
    assert entry == {"outputs": ["S"], "restoring_cell": "wo_inv_1", "restoring_pin": "A",
                     "wire_pf": 0.00085, "wire_shares": [0.0, 0.5, 1.0]}
    assert "loads_pf" not in cells["wo_pass"]


# Run the loads from the restoring input alone to it plus the whole wire (max_capacitance).
def test_corner_loads_end_at_max_capacitance(tmp_path):
    cells, _ = setup.cells(config(tmp_path))
    cell = setup.corner_cell(cells["wo_pass"], 0.002834)
    assert cell["loads_pf"] == pytest.approx([0.002834, 0.002834 + 0.000425, 0.003684], rel=1e-9)
    assert "loads_pf" not in cells["wo_pass"], "the library's set-up was changed in place"


def test_restoring_cell_unchanged(tmp_path):
    cells, _ = setup.cells(config(tmp_path))
    assert setup.corner_cell(cells["wo_inv_1"], 0.002834) is cells["wo_inv_1"]


@pytest.mark.parametrize("restoring_pf", [0, -0.001, None])
def test_restoring_capacitance_must_be_above_zero(tmp_path, restoring_pf):
    cells, _ = setup.cells(config(tmp_path))
    with pytest.raises(setup.SetupError, match="restoring input capacitance"):
        setup.corner_cell(cells["wo_pass"], restoring_pf)


@pytest.mark.parametrize("key, value, message", [
    ("wire_shares", "[0.0, 0.5, 0.99]", "end at 1"),
    ("wire_shares", "[0.0, 0.5, 1.01]", "end at 1"),
    ("wire_shares", "[-0.01, 0.5, 1.0]", "start at 0"),
    ("wire_shares", "[0.5, 0.2, 1.0]", "must rise"),
    ("wire_shares", "[1.0]", "must rise"),
    ("wire_shares", '["x", 1.0]', "must rise"),
    ("wire_pf", "-0.00001", "wire_pf"),
    ("wire_pf", '"0.85f"', "wire_pf"),
    ("wire_pf", "nan", "wire_pf"),
    ("wire_pf", "inf", "wire_pf"),
    ("wire_shares", "[0.0, nan, 1.0]", "must rise"),
    ("wire_shares", "[nan, 0.5, 1.0]", "must rise"),
    ("wire_shares", "[0.0, 0.5, inf]", "wire_shares"),
    ("wire_shares", "[-inf, 0.5, 1.0]", "wire_shares"),
    ("restoring_input", '"wo_inv_1"', "CELL/PIN"),
    ("restoring_input", '"wo_inv_1/Y"', "no input"),
    ("restoring_input", '"wo_nand_1/A"', "no input"),
    ("outputs", '["S", "CO"]', "outputs must be"),
    ("outputs", "[]", "outputs must be"),
    ("outputs", '"S"', "outputs must be"),
    ("outputs", "[1]", "outputs must be"),
    ("outputs", '["S", "S"]', "outputs must be"),
])
def test_bad_entry_fails(tmp_path, key, value, message):
    with pytest.raises(setup.SetupError, match=message):
        setup.cells(config(tmp_path, dict(GOOD, **{key: value})))


@pytest.mark.parametrize("key", list(GOOD))
def test_missing_key_fails(tmp_path, key):
    entry = {k: v for k, v in GOOD.items() if k != key}
    with pytest.raises(setup.SetupError):
        setup.cells(config(tmp_path, entry))


def test_loads_beside_shares_fail(tmp_path):
    with pytest.raises(setup.SetupError, match="not loads_pf"):
        setup.cells(config(tmp_path, cell_extra="loads_pf = [0.001, 0.002]"))


def test_entry_without_cell_fails(tmp_path):
    with pytest.raises(setup.SetupError, match="names no"):
        setup.cells(config(tmp_path, cell_extra="loads_pf = [0.001, 0.002]", unbuffered_name="wo_missing"))


@pytest.mark.parametrize("key", ["settle_ns", "step_ps"])
@pytest.mark.parametrize("value", ["0", "-1", '"1"', "true", "nan", "inf"])
def test_bad_settle_time_or_step_fails(tmp_path, key, value):
    with pytest.raises(setup.SetupError, match=key):
        setup.cells(config(tmp_path, cell_extra=f"{key} = {value}"))


# TOML reads nan and inf as floats; each load and transition must be a finite number.
@pytest.mark.parametrize("line, value", [
    ("loads_pf = [0.001, 0.0234]", "loads_pf = [0.001, nan]"),
    ("loads_pf = [0.001, 0.0234]", "loads_pf = [nan, 0.0234]"),
    ("loads_pf = [0.001, 0.0234]", "loads_pf = [0.001, inf]"),
    ("slews_ns = [0.0186, 0.0966]\nloads_pf", "slews_ns = [0.0186, nan]\nloads_pf"),
    ("slews_ns = [0.0186, 0.0966]\n\n[unbuffered", "slews_ns = [0.0186, inf]\n\n[unbuffered"),
    ("load_pf = 0.0234", "load_pf = nan"),
    ("load_pf = 0.0234", "load_pf = inf"),
    ("slew_ns = 0.0966", "slew_ns = nan"),
    ("load_pf = 0.0234", 'load_pf = "0.0234"'),
])
def test_load_or_transition_not_finite_fails(tmp_path, line, value):
    path = config(tmp_path)
    text = path.read_text()
    assert text.count(line) == 1
    path.write_text(text.replace(line, value))
    with pytest.raises(setup.SetupError, match=value.split()[0]):
        setup.cells(path)


@pytest.mark.parametrize("restoring_pf", [float("nan"), float("inf")])
def test_restoring_capacitance_not_finite_fails(tmp_path, restoring_pf):
    cells, _ = setup.cells(config(tmp_path))
    with pytest.raises(setup.SetupError, match="restoring input capacitance"):
        setup.corner_cell(cells["wo_pass"], restoring_pf)


# Take the longest step where given, else a 40th of the rough edge.
def test_longest_step():
    from char import combinational
    assert combinational.transient(0.0186, 0.001, 1, 4)[3] == pytest.approx(4e-12)
    assert combinational.transient(0.0186, 0.001)[3] == pytest.approx((10e-12 + 5e-12 + 0.1 * 0.031e-9) / 40)
    assert combinational.transient(0.0186, 0.001, 1)[2] == pytest.approx(10e-12 + 0.031e-9 + 1e-9)


# The committed Liberty: each pass output's max_capacitance is wo_inv_1's A plus the wire, at
# each corner (design review DR-19), and the largest table load is that figure.
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_max_capacitance(corner):
    cells, _ = setup.cells()
    entry = cells["wo_fa14tg_1"]["unbuffered"]
    library = libread.parse((ROOT / f"lib/wovix_{corner}.lib").read_text())
    restoring = float(library.one("cell", entry["restoring_cell"]).one("pin", entry["restoring_pin"])
                      .get("capacitance"))
    adder = library.one("cell", "wo_fa14tg_1")
    for output in entry["outputs"]:
        pin = adder.one("pin", output)
        assert float(pin.get("max_capacitance")) == pytest.approx(restoring + entry["wire_pf"], rel=1e-4)
        for timing in pin.find("timing"):
            loads = libread.read_table(timing.one("cell_rise"))[1]
            assert loads[-1] == pytest.approx(float(pin.get("max_capacitance")), rel=1e-4)


# The benches load S and CO with the wire allowance of the set-up, in every deck that loads them.
@pytest.mark.parametrize("deck, names", [("benches/fa_states.sp", ("CWS", "CWCO")),
                                         ("benches/fa_bit.sp", ("CWS_O", "CWCO_O")),
                                         ("benches/fa_bit_walk.sp", ("CLS_O", "CLCO_O", "CLS_K", "CLCO_K"))])
def test_bench_wire_is_the_allowance(deck, names):
    cells, _ = setup.cells()
    wire = cells["wo_fa14tg_1"]["unbuffered"]["wire_pf"]
    text = (ROOT / deck).read_text()
    for name in names:
        found = re.findall(rf"^{name} \S+ 0 ([0-9.]+)f$", text, flags=re.M)
        assert len(found) == 1, f"{deck}: {len(found)} lines {name} NODE 0 VALUEf"
        assert float(found[0]) * 1e-3 == pytest.approx(wire, rel=1e-9), f"{deck} {name}: {found[0]} fF"
