"""Adder states report tests"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import fa_report  # noqa: E402
import test_fa_states as walk  # noqa: E402


def test_rows_of_a_clean_walk(tmp_path):
    path = walk.write_walk(str(tmp_path / "fa_states.txt"), delay={(walk.A_S[0], "v(s)"): 80e-12})
    found = fa_report.rows(path, walk.VDD)
    assert len(found) == 24
    timed = [row for row in found if row[6]]
    assert len(timed) == len(walk.A_S) + len(walk.CIN_COUT)
    assert found[walk.A_S[0]][6] == "A to S 80.0"
    assert all(row[4] == "0.0" and row[5] == "0.0" for row in found)


def test_table_has_a_row_per_edge(tmp_path):
    path = walk.write_walk(str(tmp_path / "fa_states.txt"))
    lines = fa_report.table(fa_report.rows(path, walk.VDD))
    assert len(lines) == 26 and lines[0].startswith("| edge |")


def test_row_with_a_level_short_of_its_rail(tmp_path):
    # A rises into A1 B0 CI1: S falls 80 ps after it and stops 42 mV above VSS; CO rises to VDD.
    event = walk.WALK.index((1, 0, 1)) - 1
    assert walk.WALK[event] == (0, 0, 1)
    path = walk.write_walk(str(tmp_path / "fa_states.txt"), delay={(event, "v(s)"): 80e-12},
                           level={(event, "v(s)"): 0.042})
    found = fa_report.rows(path, walk.VDD)
    # S crosses 0.6 V 10.36 ps into its 20 ps edge from 1.2 V to 0.042 V, which starts at 70 ps.
    assert found[event] == ("A rose", "1 0 1", "0.042", "1.200", "42.0", "0.0", "A to S 80.4")


# Take the device count only where every corner printed the same one.
def test_device_count():
    assert fa_report.device_count("fa_count typ_1p20V_25C: devices=14\nfa_count slow_1p08V_125C: devices=14\n") == 14


@pytest.mark.parametrize("text", ["", "row fa_devices, met: 14\n",
                                  "fa_count typ_1p20V_25C: devices=14\nfa_count slow_1p08V_125C: devices=13\n",
                                  "fa_count slow_1p08V_125C: devices=13\nfa_count typ_1p20V_25C: devices=14\n",
                                  "fa_count typ_1p20V_25C: devices=14\nfa_count slow_1p08V_125C: devices=x\n"])
def test_device_count_missing_unequal_or_garbled(text):
    assert fa_report.device_count(text) is None
