"""Adder states report tests"""
import pathlib
import sys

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
