"""Pin capacitance tests"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from char import combinational, libread, setup  # noqa: E402
from test_char_second import extracted  # noqa: E402


@pytest.fixture(scope="module")
def buffer():
    netlist = extracted("wo_buf_2")
    cells, common = setup.cells()
    return cells["wo_buf_2"], common, netlist


# A slow load's tail once counted as static current and added 0.8 fF at 0.6 pF.
def test_capacitance_does_not_follow_the_load(buffer, tmp_path):
    cell, common, netlist = buffer
    corner = setup.corners()["slow_1p08V_125C"]
    pins = setup.ports(netlist, cell["name"])
    found = {}
    for load in (0.001, 0.6):
        trial = dict(cell, loads_pf=[load, load])
        found[load] = combinational.capacitance_job(trial, corner, netlist, pins, common,
                                                    tmp_path / str(load))["A"]
    for edge in ("rise", "fall"):
        assert found[0.6][edge] == pytest.approx(found[0.001][edge], rel=0.01)


# Check the committed buffer input: rise and fall agree, near 3 fF.
def test_committed_rise_and_fall_agree():
    library = libread.parse((ROOT / "lib/wovix_slow_1p08V_125C.lib").read_text())
    pin = library.one("cell", "wo_buf_2").one("pin", "A")
    rise, fall = float(pin.get("rise_capacitance")), float(pin.get("fall_capacitance"))
    assert rise == pytest.approx(fall, rel=0.02)
    assert 0.002 < rise < 0.0035


# Keep the largest side state, in either order; none fails.
@pytest.mark.parametrize("values", [[4.6, 9.8], [9.8, 4.6], [4.6, 9.8, 5.8], [5.8, 9.8, 4.6]])
def test_largest_side_state(values):
    assert combinational.largest(values, "wo_xnor2tg_1 A rise capacitance") == 9.8


def test_no_side_state_fails():
    with pytest.raises(combinational.CharError, match="wo_xnor2tg_1 A rise capacitance: no side state"):
        combinational.largest([], "wo_xnor2tg_1 A rise capacitance")
