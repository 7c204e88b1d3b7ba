"""Committed Liberty and Verilog tests"""
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from char import assemble, expr, liberty, libread  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
LIMITS = tomllib.loads((ROOT / "signoff" / "wovix.limits.toml").read_text())
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}
LIBRARIES = sorted((ROOT / "lib").glob("wovix_*.lib"))
TYPICAL = ROOT / "lib" / "wovix_typ_1p20V_25C.lib"
VERILOG = ROOT / "verilog" / "wovix.v"
COMMON = tomllib.loads((ROOT / "char" / "cells.toml").read_text())["common"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def sta_read(path, tmp_path, cells=()):
    """OpenSTA's output on reading path and reporting cells."""
    script = tmp_path / "read.tcl"
    lines = [f"read_liberty {path}", *(f"report_lib_cell {path.stem}/{cell}" for cell in cells), "exit"]
    script.write_text("\n".join(lines) + "\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", str(script)], capture_output=True,
                          text=True, cwd=tmp_path)
    return proc.returncode, proc.stdout + proc.stderr


def complaints(text):
    return [line for line in text.splitlines() if re.search(r"warning|error", line, re.I)]


def test_both_corners_committed():
    assert [path.name for path in LIBRARIES] == [f"wovix_{name}.lib" for name in sorted(CORNERS)]


# Content read with char/libread.py.

def read_table_1(group):
    """(index_1, values) of a table with one index and one row."""
    assert group.get("index_2") is None, f"{group.kind}: an index_2"
    index_1 = libread.numbers(group.get("index_1", [""])[0])
    rows = [libread.numbers(r) for r in group.get("values", [])]
    assert len(rows) == 1 and len(rows[0]) == len(index_1), f"{group.kind}: {rows} does not fit {index_1}"
    assert index_1 and np.all(np.diff(index_1) > 0), f"{group.kind}: index_1 {index_1}"
    return index_1, rows[0]


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_every_table_fits_its_indices(path):
    library = libread.parse(path.read_text())
    count = 0
    inputs = 0
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            if pin.get("direction") == "input":
                for group in pin.find("internal_power"):
                    for kind in ("rise_power", "fall_power"):
                        assert group.one(kind).args == ["passive_energy_7"]
                        read_table_1(group.one(kind))
                        inputs += 1
                continue
            for group in pin.find("timing") + pin.find("internal_power"):
                for kind in TABLES:
                    for table in group.find(kind):
                        index_1, index_2, rows = libread.read_table(table)
                        assert np.all(np.diff(index_1) > 0) and np.all(np.diff(index_2) > 0)
                        if kind.startswith(("cell_", "rise_tr", "fall_tr")):
                            assert np.all(np.array(rows) > 0), f"{cell.args[0]} {kind}"
                        count += 1
    # Count inv 1 + buf 1 + xnor 6 + mux 7 + adder 18 (S 15, CO 3) timing groups, each with 4
    # timing and 2 power tables.
    assert count == 33 * 6
    # Count wo_mux2tg_1's A0, A1 and S, each with two hold states and 2 power tables.
    assert inputs == 3 * 2 * 2


# Verilog specify delays.

SPECIFY = re.compile(r"^\s*(?:if\s*\((?P<condition>.+?)\)\s+|(?P<none>ifnone)\s+)?"
                     r"\((?P<related>\w+)\s+(?P<arrow>[+-]?=>)\s+(?P<pin>\w+)\)\s*=\s*"
                     r"\((?P<rise>[\d.]+),\s*(?P<fall>[\d.]+)\);\s*$")


def verilog_delays(text):
    """{module: {(condition, related, arrow, pin): (rise, fall)}} of every specify line."""
    found = {}
    for module in re.finditer(r"^module (\w+)\b(.*?)^endmodule", text, flags=re.S | re.M):
        paths = found.setdefault(module.group(1), {})
        block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", module.group(2), flags=re.S | re.M)
        if not block:
            continue
        for line in block.group(1).strip().splitlines():
            match = SPECIFY.match(line)
            assert match, f"{module.group(1)}: cannot read {line!r}"
            condition = match["condition"]
            if condition:
                terms = re.findall(r"\((\w+) == 1'b([01])\)", condition)
                assert " && ".join(f"({n} == 1'b{b})" for n, b in terms) == condition, condition
                condition = "&".join(name if bit == "1" else "!" + name for name, bit in terms)
            elif match["none"]:
                condition = "ifnone"
            key = (condition, match["related"], match["arrow"], match["pin"])
            assert key not in paths, f"{module.group(1)}: two paths {key}"
            paths[key] = (float(match["rise"]), float(match["fall"]))
    return found


def timing_of(library, cell, related, when=None):
    """The one timing group of cell from related under when."""
    found = [timing for pin in library.one("cell", cell).find("pin") for timing in pin.find("timing")
             if timing.get("related_pin") == related and timing.get("when") == when]
    assert len(found) == 1, (cell, related, when)
    return found[0]


def rounded(value):
    """A delay in ns to 3 places, as the file gives it."""
    return float(f"{value:.3f}")


# The common point is on wo_inv_1's grid: read row 1, column 1 directly.
def test_inverter_delay_is_its_grid_entry():
    timing = timing_of(libread.parse(TYPICAL.read_text()), "wo_inv_1", "A")
    expected = []
    for kind in ("cell_rise", "cell_fall"):
        slews, loads, rows = libread.read_table(timing.one(kind))
        assert (slews[1], loads[1]) == (COMMON["slew_ns"], COMMON["load_pf"])
        expected.append(rounded(rows[1][1]))
    found = verilog_delays(VERILOG.read_text())["wo_inv_1"]
    assert found == {(None, "A", "-=>", "Y"): tuple(expected)}


# The common load lies between wo_buf_2's loads 0 and 1: interpolate by hand.
def test_buffer_delay_between_load_points():
    timing = timing_of(libread.parse(TYPICAL.read_text()), "wo_buf_2", "A")
    expected = []
    for kind in ("cell_rise", "cell_fall"):
        slews, loads, rows = libread.read_table(timing.one(kind))
        # Bracket the point by slews 1 and 2, loads 0 and 1.
        assert slews[1] <= COMMON["slew_ns"] < slews[2] and loads[0] < COMMON["load_pf"] < loads[1]
        slew_weight = (COMMON["slew_ns"] - slews[1]) / (slews[2] - slews[1])
        load_weight = (COMMON["load_pf"] - loads[0]) / (loads[1] - loads[0])
        # The slew is on the grid; the load is 0.0224 pF into a 0.0458 pF step.
        assert slew_weight == 0
        assert load_weight == pytest.approx(0.0224 / 0.0458, rel=1e-9)
        first_first, first_second = rows[1][0], rows[1][1]
        second_first, second_second = rows[2][0], rows[2][1]
        value = ((1 - slew_weight) * (1 - load_weight) * first_first
                 + (1 - slew_weight) * load_weight * first_second
                 + slew_weight * (1 - load_weight) * second_first
                 + slew_weight * load_weight * second_second)
        expected.append(rounded(value))
    found = verilog_delays(VERILOG.read_text())["wo_buf_2"]
    assert found == {(None, "A", "+=>", "X"): tuple(expected)}


# Each wo_xnor2tg_1 path takes its own arc's grid entry, row 1, column 1.
XNOR_PATHS = {
    ("!B", "A", "-=>", "Y"): ("!B", "negative_unate"),
    ("B", "A", "+=>", "Y"): ("B", "positive_unate"),
    ("ifnone", "A", "=>", "Y"): (None, "non_unate"),
    ("!A", "B", "-=>", "Y"): ("!A", "negative_unate"),
    ("A", "B", "+=>", "Y"): ("A", "positive_unate"),
    ("ifnone", "B", "=>", "Y"): (None, "non_unate"),
}


# Each wo_mux2tg_1 path takes its own arc's grid entry, row 1, column 1.
MUX_PATHS = {
    ("!S", "A0", "+=>", "X"): ("!S", "positive_unate"),
    ("ifnone", "A0", "+=>", "X"): (None, "positive_unate"),
    ("S", "A1", "+=>", "X"): ("S", "positive_unate"),
    ("ifnone", "A1", "+=>", "X"): (None, "positive_unate"),
    ("!A0&A1", "S", "+=>", "X"): ("!A0&A1", "positive_unate"),
    ("A0&!A1", "S", "-=>", "X"): ("A0&!A1", "negative_unate"),
    ("ifnone", "S", "=>", "X"): (None, "non_unate"),
}

PATHS = {"wo_xnor2tg_1": XNOR_PATHS, "wo_mux2tg_1": MUX_PATHS}


@pytest.mark.parametrize("cell", PATHS)
def test_paths_are_the_arcs(cell):
    found = verilog_delays(VERILOG.read_text())[cell]
    assert sorted(found, key=str) == sorted(PATHS[cell], key=str)


@pytest.mark.parametrize("cell, path", [(cell, path) for cell, paths in PATHS.items() for path in paths],
                         ids=lambda item: item if isinstance(item, str) else " ".join(item))
def test_delay_is_its_arc_entry(cell, path):
    when, sense = PATHS[cell][path]
    timing = timing_of(libread.parse(TYPICAL.read_text()), cell, path[1], when)
    assert timing.get("timing_sense") == sense
    expected = []
    for kind in ("cell_rise", "cell_fall"):
        slews, loads, rows = libread.read_table(timing.one(kind))
        assert (slews[1], loads[1]) == (COMMON["slew_ns"], COMMON["load_pf"])
        expected.append(rounded(rows[1][1]))
    assert verilog_delays(VERILOG.read_text())[cell][path] == tuple(expected)


# The adder's outputs hold less than the common load: each path takes its arc's entry at
# max_capacitance, the last column of row 1.
def test_adder_delays_at_max_capacitance():
    cell = libread.parse(TYPICAL.read_text()).one("cell", "wo_fa14tg_1")
    expected = {}
    for pin in cell.find("pin"):
        limit = pin.get("max_capacitance")
        if limit is None:
            continue
        assert float(limit) < COMMON["load_pf"]
        for timing in pin.find("timing"):
            arrow = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}[timing.get("timing_sense")]
            when = timing.get("when")
            if when is None and any(t.get("when") for t in pin.find("timing")
                                    if t.get("related_pin") == timing.get("related_pin")):
                when = "ifnone"
            values = []
            for kind in ("cell_rise", "cell_fall"):
                slews, loads, rows = libread.read_table(timing.one(kind))
                assert slews[1] == COMMON["slew_ns"] and loads[-1] == pytest.approx(float(limit), rel=1e-6)
                values.append(rounded(rows[1][-1]))
            expected[(when, timing.get("related_pin"), arrow, pin.args[0])] = tuple(values)
    assert len(expected) == 18
    assert verilog_delays(VERILOG.read_text())["wo_fa14tg_1"] == expected


def test_verilog_header_names_the_common_point():
    text = VERILOG.read_text()
    assert f"transition {COMMON['slew_ns']:g} ns and load {COMMON['load_pf']:g} pF" in text
    assert "`timescale 1ns/1ps" in text


def test_verilog_compiles_with_block(tmp_path):
    proc = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "block.vvp"), str(VERILOG),
                           str(ROOT / "block" / "wo_block.v")], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert complaints(proc.stdout + proc.stderr) == []
    assert (tmp_path / "block.vvp").is_file()


def test_iverilog_control_case(tmp_path):
    # Show that a module missing from the models fails the compile.
    proc = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "block.vvp"),
                           str(ROOT / "block" / "wo_block.v")], capture_output=True, text=True)
    assert proc.returncode != 0


# Reader on hand-written cases.

def table_case(name="table.lib"):
    library = libread.parse((CASES / name).read_text())
    timing = library.one("cell", "wo_table").one("pin", "Y").one("timing")
    return libread.read_table(timing.one("cell_rise"))


def test_read_table():
    assert table_case() == ([0.1, 0.3], [0.01, 0.02, 0.04], [[1, 2, 4], [3, 5, 9]])


@pytest.mark.parametrize("name, message", [
    ("unclosed.lib", "expected '}', found 'end of file'"),
    ("table_rows.lib", "3 rows does not fit"),
    ("table_columns.lib", "does not fit"),
    ("table_word.lib", "not a list of numbers"),
    ("table_falling_index.lib", "an index does not rise"),
    ("table_nan.lib", "not finite"),
])
def test_garbled_liberty_fails(name, message):
    with pytest.raises(libread.LibertyError, match=re.escape(message)):
        table_case(name)


@pytest.mark.parametrize("text", ["", "/* nothing */", "library (a) { }\nlibrary (b) { }\n",
                                  "library (a) { area : 1 }", "library (a) { cell (x) { }"])
def test_garbled_liberty_text_fails(text):
    with pytest.raises(libread.LibertyError):
        libread.parse(text)


@pytest.mark.parametrize("x, y, value", [
    (0.1, 0.01, 1.0), (0.3, 0.04, 9.0), (0.1, 0.04, 4.0), (0.3, 0.01, 3.0),
    (0.2, 0.03, 5.0), (0.15, 0.02, 2.75), (0.3, 0.03, 7.0),
])
def test_lookup_inside(x, y, value):
    assert libread.lookup(table_case(), x, y) == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("x, y", [(0.1 - 1e-9, 0.02), (0.3 + 1e-9, 0.02),
                                  (0.2, 0.01 - 1e-9), (0.2, 0.04 + 1e-9)])
def test_lookup_just_outside_fails(x, y):
    with pytest.raises(libread.LibertyError, match="outside the table"):
        libread.lookup(table_case(), x, y)


# Writer and reader together.

def test_written_cell_reads_back(tmp_path):
    delay = np.array([[0.011, 0.052], [0.023, 0.075]])
    edge = {"delay": delay, "transition": delay * 0.9, "energy": delay * 0.1}
    cell = {"name": "wo_inv_1", "kind": "logic", "inputs": ["A"],
            "functions": {"Y": ("!A", expr.parse("!A"))},
            "slews_ns": [0.0186, 0.174], "loads_pf": [0.001, 0.039]}
    results = {("leakage",): [{"state": {"A": 0}, "outputs": {"Y": 1}, "power_pw": 30.0},
                              {"state": {"A": 1}, "outputs": {"Y": 0}, "power_pw": 70.0}],
               ("capacitance",): {"A": {"rise": 0.0034, "fall": 0.0033}},
               ("arc", "Y", "A", (), "negative_unate"): {"rise": edge, "fall": edge}}
    model = assemble.cell_model(cell, 4.8384, results)
    path = tmp_path / "wo_test_typ_1p20V_25C.lib"
    liberty.write(path, path.stem, CORNERS["typ_1p20V_25C"], [model], "tests/test_char_liberty.py")
    library = libread.parse(path.read_text())
    timing = library.one("cell", "wo_inv_1").one("pin", "Y").one("timing")
    assert libread.read_table(timing.one("cell_fall"))[2] == delay.tolist()
    assert libread.lookup(libread.read_table(timing.one("cell_rise")), 0.0186, 0.039) == 0.052
    status, text = sta_read(path, tmp_path, ["wo_inv_1"])
    assert status == 0 and complaints(text) == [], text


def yosys_read(path, tmp_path):
    """Yosys's output on reading path as a cell library."""
    proc = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                          cwd=tmp_path)
    return proc.returncode, proc.stdout + proc.stderr


def written_mux(tmp_path):
    """wo_mux2tg_1 on a 2 x 2 grid, written with its input pin power, and the file's text."""
    from test_char_assemble import MUX_CELL, mux_results
    model = assemble.cell_model(MUX_CELL, 14.5152, mux_results())
    path = tmp_path / "wo_test_typ_1p20V_25C.lib"
    liberty.write(path, path.stem, CORNERS["typ_1p20V_25C"], [model], "tests/test_char_liberty.py")
    return path, path.read_text()


def test_input_power_group_layout(tmp_path):
    _, text = written_mux(tmp_path)
    assert """  power_lut_template (passive_energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
""" in text
    pin = re.search(r"^    pin \(S\) \{\n(.*?)^    \}\n", text, flags=re.S | re.M)
    assert pin, "no pin (S)"
    assert pin.group(1) == """      direction : "input";
      max_transition : 0.174;
      capacitance : 0.0021;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0021;
      internal_power () {
        when : "!A0&!A1";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.174");
          values ( \\
            "2.01, 2.02" \\
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.174");
          values ( \\
            "2.03, 2.04" \\
          );
        }
      }
      internal_power () {
        when : "A0&A1";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.174");
          values ( \\
            "2.11, 2.12" \\
          );
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.174");
          values ( \\
            "2.13, 2.14" \\
          );
        }
      }
"""


def test_written_mux_reads_back(tmp_path):
    path, _ = written_mux(tmp_path)
    cell = libread.parse(path.read_text()).one("cell", "wo_mux2tg_1")
    found = {}
    for pin in cell.find("pin"):
        for group in pin.find("internal_power"):
            if pin.get("direction") == "input":
                found[(pin.args[0], group.get("when"))] = tuple(read_table_1(group.one(edge))[1]
                                                                for edge in ("rise_power", "fall_power"))
    assert found == {("A0", "!A1&S"): ([0.01, 0.02], [0.03, 0.04]), ("A0", "A1&S"): ([0.11, 0.12], [0.13, 0.14]),
                     ("A1", "!A0&!S"): ([1.01, 1.02], [1.03, 1.04]), ("A1", "A0&!S"): ([1.11, 1.12], [1.13, 1.14]),
                     ("S", "!A0&!A1"): ([2.01, 2.02], [2.03, 2.04]), ("S", "A0&A1"): ([2.11, 2.12], [2.13, 2.14])}
    status, text = sta_read(path, tmp_path, ["wo_mux2tg_1"])
    assert status == 0 and complaints(text) == [], text
    assert "S input" in text, text
    status, text = yosys_read(path, tmp_path)
    assert status == 0 and complaints(text) == [], text


# Show that OpenSTA reads an input pin's power group: an unknown template there warns.
def test_input_power_control_case(tmp_path):
    _, text = written_mux(tmp_path)
    start = text.index("    pin (S) {")
    path = tmp_path / "wo_bad_typ_1p20V_25C.lib"
    path.write_text(text[:start] + text[start:].replace("(passive_energy_7)", "(passive_nosuch_7)", 1))
    status, found = sta_read(path, tmp_path, ["wo_mux2tg_1"])
    assert "table template passive_nosuch_7 not found" in found, found


# Show that yosys_read sees an error.
def test_yosys_control_case(tmp_path):
    status, text = yosys_read(CASES / "unclosed.lib", tmp_path)
    assert status != 0 or complaints(text)


# Show that sta_read sees a warning and an error.
def test_opensta_control_cases(tmp_path):
    status, text = sta_read(CASES / "unknown_sense.lib", tmp_path)
    assert "unknown timing_sense sideways_unate" in text and complaints(text)
    status, text = sta_read(CASES / "unclosed.lib", tmp_path)
    assert status != 0 or complaints(text)
