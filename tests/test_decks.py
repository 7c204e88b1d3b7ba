"""Deck runner tests"""
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree

import pytest

from workspace import shared_build, work

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "decks", "wovix.lvs")
CASES = os.path.join(ROOT, "tests", "cases", "decks")
LAYOUTS = str(work("decks"))
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
KIT_GDS = os.path.join(KIT, "gds", "sg13g2_stdcell.gds")
KIT_CDL = os.path.join(KIT, "cdl", "sg13g2_stdcell.cdl")
CELLS = ("wo_inv_1", "wo_buf_2", "wo_tiehl", "wo_xnor2tg_1", "wo_mux2tg_1", "wo_fa14tg_1",
         "wo_tap", "wo_fill_1")
UM = 1e-6


@pytest.fixture(scope="session")
def layouts():
    # Write the case layouts into build/
    proc = subprocess.run([PYTHON, os.path.join(CASES, "layouts.py"), LAYOUTS],
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    return LAYOUTS


@pytest.fixture(scope="session")
def cell_gds():
    # Build the cells' GDS
    with shared_build("gds"):
        proc = subprocess.run(["make"] + [f"build/gds/{c}.gds" for c in CELLS], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return {cell: os.path.join(ROOT, "build", "gds", f"{cell}.gds") for cell in CELLS}


class Run:
    """One deck run: exit status, summary lines, marker database, netlist."""

    def __init__(self, folder, inputs, topcell, **options):
        self.summary = os.path.join(folder, "summary.txt")
        self.report = os.path.join(folder, "report.lyrdb")
        self.netlist = os.path.join(folder, "netlist.cir")
        command = ["klayout", "-b", "-r", DECK]
        settings = {"input": inputs, "topcell": topcell, "report": self.report,
                    "summary": self.summary, "netlist": self.netlist}
        settings.update(options)
        for key, value in settings.items():
            if value is not None:
                command += ["-rd", f"{key}={','.join(value) if isinstance(value, (list, tuple)) else value}"]
        proc = subprocess.run(command, capture_output=True, text=True, timeout=300)
        self.status = proc.returncode
        self.stderr = proc.stderr
        self.lines = open(self.summary).read().splitlines() if os.path.exists(self.summary) else []

    def cell(self, name):
        """(status, WO.EXT count) from the cell's line."""
        for line in self.lines:
            match = re.fullmatch(rf"cell {re.escape(name)} status (\d) WO\.EXT (\d+)", line)
            if match:
                return int(match.group(1)), int(match.group(2))
        raise AssertionError(f"no line for cell {name}: {self.lines}")

    def count(self, rule):
        found = [line for line in self.lines if line.startswith(f"count {rule} ")]
        assert len(found) == 1, self.lines
        return int(found[0].split()[2])

    def compare(self, name):
        """The compare line of one cell."""
        found = [line for line in self.lines if line.startswith(f"compare {name} ")]
        assert len(found) == 1, self.lines
        return found[0]

    def markers(self, category):
        """(cell, polygon values, text values) of each marker in a category."""
        tree = ElementTree.parse(self.report)
        found = []
        for item in tree.getroot().iter("item"):
            if item.findtext("category").strip("'") != category:
                continue
            values = [value.text for value in item.iter("value")]
            found.append((item.findtext("cell"),
                          [v for v in values if v.startswith("polygon")],
                          [v for v in values if v.startswith("text")]))
        return found


def devices(path, cell):
    """(model, d, g, s, b, W um, L um) of each device of one subcircuit in a deck netlist."""
    text = open(path).read().replace("\n+", " ")
    body = re.search(rf"^\.SUBCKT {re.escape(cell)}\b.*?$(.*?)^\.ENDS", text, re.M | re.S)
    assert body, f"no .SUBCKT {cell} in {path}"
    found = []
    for line in body.group(1).splitlines():
        if line.startswith("M"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            found.append((words[5], *words[1:5], float(params["W"].rstrip("U")),
                          float(params["L"].rstrip("U"))))
    return found


@pytest.fixture(scope="module")
def own_run(tmp_path_factory, cell_gds):
    """Every own cell in one run, each compared with its schematic."""
    schematics = [os.path.join(ROOT, "cells", cell, f"{cell}.spice") for cell in CELLS]
    return Run(tmp_path_factory.mktemp("own"), list(cell_gds.values()), list(CELLS), schematic=schematics)


def deck_markers():
    source = open(os.path.join(ROOT, "decks", "rule_decks", "common.lvs")).read()
    return re.findall(r'"([^"]+)"', re.search(r"FOREIGN_MARKERS = \[(.*?)\]", source, re.S).group(1))


def marker_cells():
    """(cell, kind, marker) of each gate under a marker of markers.txt."""
    markers = [line.strip() for line in open(os.path.join(CASES, "markers.txt"))
               if line.strip() and not line.startswith("#")]
    return [(f"marked_{kind}_{marker.replace('.', '_')}", kind, marker) for marker in markers for kind in "np"]


@pytest.fixture(scope="module")
def case_run(tmp_path_factory, layouts):
    """The shape cases in one run, with no schematic."""
    inputs = [os.path.join(layouts, f"{name}.gds")
              for name in ("gates", "alone", "marked", "butted_tie", "butted_salblock", "markers", "joined")]
    cells = ["gates_1", "activ_alone", "poly_alone", "psd_gate", "marked_gate", "butted_tie", "butted_salblock",
             "joined"] + [cell for cell, _, _ in marker_cells()]
    return Run(tmp_path_factory.mktemp("cases"), inputs, cells)


COMPARED = ("widths", "thick_oxide", "lengths", "diodes", "labels")


@pytest.fixture(scope="module")
def compare_run(tmp_path_factory, layouts):
    """The compare cases in one run: widths, lengths, multipliers, diodes, thick-oxide devices."""
    inputs = [os.path.join(layouts, f"{name}.gds") for name in COMPARED]
    schematics = [os.path.join(CASES, f"{name}.spice") for name in COMPARED]
    return Run(tmp_path_factory.mktemp("compare"), inputs, "all", schematic=schematics)


@pytest.fixture(scope="module")
def mux_swapped(layouts, cell_gds):
    """wo_mux2tg_1 with its A0 and A1 labels exchanged."""
    proc = subprocess.run([PYTHON, os.path.join(CASES, "layouts.py"), layouts, "--swap-labels",
                           cell_gds["wo_mux2tg_1"], "mux_swapped.gds", "A0", "A1"],
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    return os.path.join(layouts, "mux_swapped.gds")


SWAPPED = {"sg13g2_nor2_1": ("A", "Y"), "sg13g2_inv_8": ("A", "Y"), "sg13g2_buf_16": ("A", "X"),
           "sg13g2_and3_1": ("A", "X"), "sg13g2_ebufn_8": ("A", "Z"), "sg13g2_nor3_2": ("A", "Y"),
           "wo_mux2tg_1": ("A0", "A1")}
MUX_SCHEMATIC = os.path.join(ROOT, "cells", "wo_mux2tg_1", "wo_mux2tg_1.spice")


def test_own_cells_extract_clean_and_equal_their_schematics(own_run):
    run = own_run
    assert run.status == 0, run.lines + [run.stderr]
    for cell in CELLS:
        assert run.cell(cell) == (0, 0)
        assert any(re.match(rf"compare {cell} match devices", line) for line in run.lines), cell
    assert run.count("WO.EXT") == 0
    assert run.count("compare") == 0
    assert run.markers("WO.EXT") == []


def test_inverter_devices_equal_its_schematic(own_run):
    run = own_run
    found = sorted(devices(run.netlist, "wo_inv_1"))
    # Read the schematic's devices: d g s b model w l
    schematic = []
    for line in open(os.path.join(ROOT, "cells", "wo_inv_1", "wo_inv_1.spice")):
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            schematic.append((words[5], *words[1:5], float(params["w"].rstrip("u")),
                              float(params["l"].rstrip("u"))))
    assert found == sorted(schematic)
    assert [d[4] for d in found] == ["VSS", "VDD"]
    # List the untied wells' joins (DR-26)
    assert "join wo_inv_1 NWell with no tie -> VDD (bulk of 1 PMOS)" in run.lines
    assert "join wo_inv_1 substrate with no tie -> VSS (bulk of 1 NMOS)" in run.lines


def test_fill_cell_is_clean(own_run):
    assert own_run.cell("wo_fill_1") == (0, 0)
    assert not [line for line in own_run.lines if line.startswith(("WO.EXT wo_fill_1", "join wo_fill_1"))]
    assert "compare wo_fill_1 match devices 0 nets 0" in own_run.lines


def test_thick_oxide_devices(compare_run):
    run = compare_run
    assert run.cell("thick_oxide") == (0, 0), run.lines
    found = sorted(devices(run.netlist, "thick_oxide"))
    assert found == [("sg13_hv_nmos", "Y", "A", "VSS", "VSS", 0.64, 0.13),
                     ("sg13_hv_pmos", "Z", "B", "VDD", "VDD", 1.0, 0.13)]
    assert "compare thick_oxide match devices 2 nets 6" in run.lines


def test_unclassified_gate(tmp_path, layouts):
    run = Run(tmp_path, os.path.join(layouts, "gates.gds"), "gates_1", netlist=None)
    assert run.status == 1
    assert run.count("WO.EXT") == 1
    assert run.cell("gates_1") == (1, 1)
    assert ("WO.EXT gates_1 gate of no known device: in NWell with no pSD "
            "(3.000, 0.600; 3.130, 1.600) um") in run.lines
    # Mark the gate itself: 3.00 to 3.13 um by 0.60 to 1.60 um
    assert run.markers("WO.EXT") == [("gates_1", ["polygon: (3,0.6;3,1.6;3.13,1.6;3.13,0.6)"],
                                      ["text: 'gate of no known device: in NWell with no pSD "
                                       "(3.000, 0.600; 3.130, 1.600) um'"])]
    assert run.lines[-1] == "status 1"


@pytest.mark.parametrize("order", [("gates_1", "gates_2"), ("gates_2", "gates_1")])
def test_two_cells_counted_in_either_order(tmp_path, layouts, order):
    run = Run(tmp_path, os.path.join(layouts, "gates.gds"), list(order))
    assert run.status == 1
    assert run.cell("gates_1") == (1, 1)
    assert run.cell("gates_2") == (1, 2)
    assert run.count("WO.EXT") == 3
    cells = sorted(cell for cell, _, _ in run.markers("WO.EXT"))
    assert cells == ["gates_1", "gates_2", "gates_2"]


@pytest.mark.parametrize("order", [("gates_1", "nmos_640"), ("nmos_640", "gates_1")])
def test_status_is_the_worst_cells_findings(tmp_path, layouts, order):
    inputs = [os.path.join(layouts, "gates.gds"), os.path.join(layouts, "widths.gds")]
    run = Run(tmp_path, inputs, list(order))
    assert run.status == 1
    assert run.cell("gates_1") == (1, 1)
    assert run.cell("nmos_640") == (0, 0)


@pytest.mark.parametrize("order", [("no_vss", "clean", "gates_1"), ("gates_1", "clean", "no_vss")])
def test_status_is_the_worst_cells_could_not_run(tmp_path, layouts, order):
    inputs = [os.path.join(layouts, "no_vss.gds"), os.path.join(layouts, "gates.gds")]
    run = Run(tmp_path, inputs, list(order))
    assert run.status == 2
    assert run.cell("no_vss") == (2, 0)
    assert run.cell("clean") == (0, 0)
    assert run.cell("gates_1") == (1, 1)
    assert "error no_vss: substrate with no tie and no net VSS to join it to" in run.lines


@pytest.mark.parametrize("width, result", [(640, "match"), (641, "mismatch"), (645, "mismatch")])
def test_compare_holds_the_drawn_width(compare_run, width, result):
    run = compare_run
    line = [line for line in run.lines if line.startswith(f"compare nmos_{width} ")]
    assert len(line) == 1
    assert line[0].startswith(f"compare nmos_{width} {result} devices 1 nets 3")
    assert run.cell(f"nmos_{width}") == (0 if result == "match" else 1, 0)
    if result == "mismatch":
        assert f"layout device $1 sg13_lv_nmos L=0.13 W={width / 1000:g} has no schematic device" in line[0]


def test_butted_tie_joins_the_source_to_the_well(case_run):
    run = case_run
    assert run.cell("butted_tie") == (0, 0), run.lines
    assert devices(run.netlist, "butted_tie") == [("sg13_lv_pmos", "Y", "A", "VDD", "VDD", 1.0, 0.13)]
    assert not [line for line in run.lines if line.startswith("join butted_tie ")]


@pytest.mark.parametrize("cell, text", [
    ("activ_alone", "Activ of no device or tie: pSD Activ in NWell with no gate (3.000, 2.000; 3.600, 2.600) um"),
    ("poly_alone", "GatPoly over no Activ: no channel (3.000, 1.000; 3.130, 2.600) um"),
])
def test_shapes_of_no_device(case_run, cell, text):
    run = case_run
    assert run.cell(cell) == (1, 1)
    assert f"WO.EXT {cell} {text}" in run.lines


# The pSD gate's source and drain read as a substrate tie; the marked gate's belong to nothing.
@pytest.mark.parametrize("cell, cause, count", [("psd_gate", "pSD outside NWell", 1),
                                                ("marked_gate", "under a marker of another device kind", 3)])
def test_gate_of_no_known_device(case_run, cell, cause, count):
    run = case_run
    assert run.cell(cell) == (1, count)
    assert f"WO.EXT {cell} gate of no known device: {cause} (1.000, 0.600; 1.130, 1.240) um" in run.lines
    if count == 3:
        for box in ("0.500, 0.600; 1.000, 1.240", "1.130, 0.600; 1.630, 1.240"):
            assert (f"WO.EXT {cell} Activ of no device or tie: under a marker of another device kind "
                    f"({box}) um") in run.lines


def test_empty_cell_is_judged(tmp_path, layouts):
    run = Run(tmp_path, os.path.join(layouts, "empty.gds"), "all")
    assert run.status == 0, run.lines + [run.stderr]
    assert run.cell("empty_cell") == (0, 0)
    assert run.cell("clean") == (0, 0)


def test_layer_the_kit_does_not_name(tmp_path, layouts):
    run = Run(tmp_path, os.path.join(layouts, "unnamed_layer.gds"), "unnamed_layer")
    assert run.status == 2
    assert "error cell unnamed_layer has shapes on layer 255/255, which the kit's layer properties do not name" in run.lines
    assert run.lines[-1] == "status 2"


@pytest.mark.parametrize("content", ["random", "truncated", "empty"])
def test_garbled_gds(tmp_path, layouts, content):
    path = tmp_path / "garbled.gds"
    good = open(os.path.join(layouts, "gates.gds"), "rb").read()
    path.write_bytes({"random": bytes(range(256)) * 8, "truncated": good[: len(good) // 2],
                      "empty": b""}[content])
    run = Run(tmp_path, str(path), "all")
    assert run.status == 2
    assert any(line.startswith(f"error input {path} cannot be read") for line in run.lines), run.lines


def test_missing_top_cell(tmp_path, layouts):
    run = Run(tmp_path, os.path.join(layouts, "gates.gds"), "gates_1,nokit_cell")
    assert run.status == 2
    assert f"error top cell nokit_cell is not in {os.path.join(layouts, 'gates.gds')}" in run.lines


@pytest.mark.parametrize("missing", ["input", "topcell", "report"])
def test_missing_input(tmp_path, layouts, missing):
    inputs = None if missing == "input" else os.path.join(layouts, "gates.gds")
    topcell = None if missing == "topcell" else "gates_1"
    run = Run(tmp_path, inputs, topcell, **({"report": None} if missing == "report" else {}))
    assert run.status == 2
    assert f"error missing input -rd {missing}=" in run.lines


def test_missing_summary_still_exits_two(tmp_path, layouts):
    run = Run(tmp_path, os.path.join(layouts, "gates.gds"), "gates_1", summary=None)
    assert run.status == 2
    assert "missing input -rd summary=" in run.stderr


def test_missing_gds_file(tmp_path):
    run = Run(tmp_path, str(tmp_path / "nokit.gds"), "all")
    assert run.status == 2
    assert f"error input {tmp_path / 'nokit.gds'} not found" in run.lines


@pytest.mark.parametrize("content, says", [(None, "not found"), ("<layer-properties><properties>", "cannot be read"),
                                           ("<layer-properties/>", "name no layer")])
def test_garbled_layer_properties(tmp_path, layouts, content, says):
    path = tmp_path / "nokit.lyp"
    if content is not None:
        path.write_text(content)
    run = Run(tmp_path, os.path.join(layouts, "gates.gds"), "gates_1", lyp=str(path))
    assert run.status == 2
    assert any(line.startswith(f"error layer properties {path} {says}") for line in run.lines), run.lines


def test_supplies_name_two_nets(tmp_path, layouts):
    run = Run(tmp_path, os.path.join(layouts, "gates.gds"), "gates_1", supplies="VDD")
    assert run.status == 2
    assert "error supplies must name two nets (VDD,VSS), not VDD" in run.lines


def test_garbled_schematic(tmp_path, layouts):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt nmos_640 A Y VDD VSS\nXM1 Y A VSS sg13_lv_nmos w=0.64u l=0.13u\n.ends\n")
    run = Run(tmp_path, os.path.join(layouts, "widths.gds"), "nmos_640", schematic=str(path))
    assert run.status == 2
    assert any(line.startswith(f"error schematic {path} cannot be read") for line in run.lines), run.lines


# Pin names: the comparer pairs pins by topology, so exchanged pins must fail by name.
def test_exchanged_pins_mismatch(tmp_path, layouts, mux_swapped):
    run = Run(tmp_path, [KIT_GDS, mux_swapped], list(SWAPPED),
              schematic=[os.path.join(layouts, "pins_swapped.cdl"), MUX_SCHEMATIC])
    assert run.status == 1, run.lines + [run.stderr]
    for cell, (first, second) in SWAPPED.items():
        line = run.compare(cell)
        assert line.startswith(f"compare {cell} mismatch "), line
        assert f"layout pin {first} against schematic pin {second}" in line
        assert f"layout pin {second} against schematic pin {first}" in line
        assert run.cell(cell) == (1, 0)
    assert run.count("compare") == len(SWAPPED)


def test_unchanged_pins_match(tmp_path, cell_gds):
    run = Run(tmp_path, [KIT_GDS, cell_gds["wo_mux2tg_1"]], list(SWAPPED), schematic=[KIT_CDL, MUX_SCHEMATIC])
    assert run.status == 0, run.lines + [run.stderr]
    for cell in SWAPPED:
        assert run.compare(cell).startswith(f"compare {cell} match ")


@pytest.mark.parametrize("length, result", [(130, "match"), (131, "mismatch"), (140, "mismatch")])
def test_compare_holds_the_drawn_length(compare_run, length, result):
    line = compare_run.compare(f"nmos_l{length}")
    assert line.startswith(f"compare nmos_l{length} {result} devices 1 nets 3"), line
    if result == "mismatch":
        assert f"layout device $1 sg13_lv_nmos L={length / 1000:g} W=0.64 has no schematic device" in line


@pytest.mark.parametrize("cell, result", [
    ("dantenna_exact", "match"), ("dantenna_area_inside", "match"), ("dantenna_area_past", "mismatch"),
    ("dantenna_perimeter_inside", "match"), ("dantenna_perimeter_past", "mismatch"), ("dantenna_m2", "match"),
    ("dpantenna_exact", "match"), ("dpantenna_area_past", "mismatch"), ("dpantenna_perimeter_past", "mismatch"),
    ("dpantenna_m2", "match"),
])
def test_compare_holds_the_diode_area_and_perimeter(compare_run, cell, result):
    line = compare_run.compare(cell)
    assert line.startswith(f"compare {cell} {result} devices 1 nets 2"), line
    assert compare_run.cell(cell) == (0 if result == "match" else 1, 0)


def test_label_split_over_two_nets(compare_run):
    line = compare_run.compare("split_label")
    assert line == ("compare split_label mismatch devices 1 nets 3: "
                    "layout pin VSS is a second net labelled VSS, with no schematic pin"), line


def test_multiplier_matches_one_wide_device(compare_run):
    assert compare_run.compare("nmos_m2").startswith("compare nmos_m2 match devices 1 nets 3")


def test_compare_counts_every_mismatch(compare_run):
    mismatched = [line.split()[1] for line in compare_run.lines if re.match(r"compare \S+ mismatch", line)]
    assert sorted(mismatched) == sorted(["nmos_641", "nmos_645", "nmos_l131", "nmos_l140", "dantenna_area_past",
                                         "dantenna_perimeter_past", "dpantenna_area_past",
                                         "dpantenna_perimeter_past", "split_label"])
    assert compare_run.count("compare") == 9


@pytest.mark.parametrize("cell, kind, marker", marker_cells())
def test_every_marker_unclassifies_both_gate_kinds(case_run, cell, kind, marker):
    top = 1.24 if kind == "n" else 1.6
    status, count = case_run.cell(cell)
    assert status == 1 and count >= 1, (cell, case_run.lines)
    assert (f"WO.EXT {cell} gate of no known device: under a marker of another device kind "
            f"(1.000, 0.600; 1.130, {top:.3f}) um") in case_run.lines


def test_every_deck_marker_has_its_cases():
    assert sorted(deck_markers()) == sorted({marker for _, _, marker in marker_cells()})


def test_salicide_block_leaves_the_butted_source_alone(case_run):
    found = devices(case_run.netlist, "butted_salblock")
    assert len(found) == 1
    model, drain, gate, source, bulk, width, length = found[0]
    assert (model, drain, gate, bulk, width, length) == ("sg13_lv_pmos", "Y", "A", "VDD", 1.0, 0.13)
    assert source not in ("VDD", "Y", "A"), found


def test_join_markers_sit_at_their_well(case_run):
    found = {texts[0]: polygons for cell, polygons, texts in case_run.markers("join") if cell == "joined"}
    # The PMOS at x = 3.0 um, 1.0 um wide: NWell (2.1, 0.45; 4.03, 2.0) um
    assert found["text: 'NWell with no tie joined to VDD'"] == ["polygon: (2.1,0.45;2.1,2;4.03,2;4.03,0.45)"]
    # The substrate is the cell's extent (0, -0.5; 4.5, 4.5) less that NWell
    substrate = found["text: 'substrate with no tie joined to VSS'"]
    assert len(substrate) == 1 and substrate[0].startswith("polygon: (0,-0.5;0,4.5;4.5,4.5;4.5,-0.5")
    assert "2.1,0.45" in substrate[0] and "4.03,2" in substrate[0]


@pytest.fixture(scope="module")
def broken_run(tmp_path_factory, layouts):
    """Cells that cannot be judged: no supply to join to, and a net that is the bulk of both kinds."""
    inputs = [os.path.join(layouts, f"{name}.gds") for name in ("no_vss_gate", "bulk_both")]
    return Run(tmp_path_factory.mktemp("broken"), inputs, "no_vss_gate,bulk_both")


def test_could_not_run_outweighs_a_finding_in_one_cell(broken_run):
    assert broken_run.status == 2
    assert broken_run.cell("no_vss_gate") == (2, 1)
    assert "error no_vss_gate: substrate with no tie and no net VSS to join it to" in broken_run.lines


def test_net_on_both_wells_cannot_run(broken_run):
    assert broken_run.cell("bulk_both") == (2, 0)
    assert any(re.fullmatch(r"error bulk_both: net \S+ is the bulk of both NMOS and PMOS devices", line)
               for line in broken_run.lines), broken_run.lines


def judged(run):
    return [line for line in run.lines if line.startswith(("cell ", "compare ", "WO.EXT "))]


def test_unknown_option(tmp_path, layouts):
    schematic = os.path.join(CASES, "widths.spice")
    run = Run(tmp_path, os.path.join(layouts, "widths.gds"), "nmos_640", schematc=schematic)
    assert run.status == 2
    assert run.lines[0].startswith("error unknown -rd schematc= (the deck reads -rd input, topcell"), run.lines
    assert judged(run) == []


@pytest.mark.parametrize("content, says", [
    ("?nokit Y A VSS\n", "has a line the reader ignores: Warning: Line ignored"),
    (".nokit\n", "has a line the reader ignores: Warning: Control statement ignored"),
])
def test_schematic_line_the_reader_ignores(tmp_path, layouts, content, says):
    path = tmp_path / "ignored.spice"
    path.write_text(".subckt nmos_640 A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u\n"
                    + content + ".ends\n")
    run = Run(tmp_path, os.path.join(layouts, "widths.gds"), "nmos_640", schematic=str(path))
    assert run.status == 2
    assert any(line.startswith(f"error schematic {path} {says}") for line in run.lines), run.lines
    assert judged(run) == []


@pytest.mark.parametrize("content, says", [
    ("", "holds no subcircuit"),
    ("* comments only\n", "holds no subcircuit"),
    (".subckt nmos_641 A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u\n.ends\n",
     "has no subcircuit nmos_640"),
])
def test_schematic_without_the_judged_cell(tmp_path, layouts, content, says):
    path = tmp_path / "schematic.spice"
    path.write_text(content)
    run = Run(tmp_path, os.path.join(layouts, "widths.gds"), "nmos_640,nmos_641", schematic=str(path))
    assert run.status == 2
    assert f"error schematic {path} {says}" in run.lines, run.lines
    assert judged(run) == []


@pytest.mark.parametrize("output", ["report", "netlist"])
def test_output_in_a_missing_folder(tmp_path, layouts, output):
    path = tmp_path / "nokit" / "out"
    run = Run(tmp_path, os.path.join(layouts, "widths.gds"), "nmos_640", **{output: str(path)})
    assert run.status == 2
    assert f"error -rd {output}={path}: the folder {path.parent} does not exist" in run.lines
    assert judged(run) == []


def test_summary_in_a_missing_folder(tmp_path, layouts):
    path = tmp_path / "nokit" / "summary.txt"
    run = Run(tmp_path, os.path.join(layouts, "widths.gds"), "nmos_640", summary=str(path))
    assert run.status == 2
    assert f"-rd summary={path}: the folder {path.parent} does not exist" in run.stderr
    assert "Error" not in run.stderr and "backtrace" not in run.stderr.lower(), run.stderr
    assert not path.parent.exists()
