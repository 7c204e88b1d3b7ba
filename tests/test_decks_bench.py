"""Decks bench tests"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from test_decks import CASES, LAYOUTS, ROOT, layouts  # noqa: F401

BENCH = os.path.join(ROOT, "benches", "decks.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import decks  # noqa: E402


def bench(tmp_path, cells, block="butted_tie.gds", netlist="nmos_640.spice", deck=None,
          bench_cell="nmos_640"):
    config = tmp_path / "bench.toml"
    config.write_text(f'[library]\ncells = {list(cells)!r}\n\n[[bench]]\nname = "decks"\n'
                      f'cell = "{bench_cell}"\n'.replace("'", '"'))
    command = [sys.executable, BENCH, "--config", str(config),
               "--gds-dir", os.path.join(LAYOUTS, "cells"),
               "--block", block if os.path.isabs(block) else os.path.join(LAYOUTS, block),
               "--netlist", os.path.join(CASES, netlist), "--work", str(tmp_path / "work")]
    if deck:
        command += ["--deck", os.path.join(CASES, deck)]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def figures(proc):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in proc.stdout.splitlines()
            if " = " in line}


def test_one_unclassified_gate(tmp_path, layouts):
    proc = bench(tmp_path, ["gates_1", "nmos_640"])
    assert proc.returncode == 0, proc.stderr
    assert figures(proc) == {"unclassified": "1"}
    assert "decks cells: gates_1 1, nmos_640 0" in proc.stdout


# The cells' 1 + 2 unclassified gates and the block's 2 add up to 5.
@pytest.mark.parametrize("cells", [["gates_1", "gates_2", "nmos_640"], ["nmos_640", "gates_2", "gates_1"]])
def test_counts_add_in_either_order(tmp_path, layouts, cells):
    proc = bench(tmp_path, cells, block=os.path.join(LAYOUTS, "cells", "gates_2.gds"))
    assert proc.returncode == 0, proc.stderr
    assert figures(proc) == {"unclassified": "5"}
    assert "decks cells: gates_1 1, gates_2 1, nmos_640 0" in proc.stdout
    assert "decks block: gates_2 1" in proc.stdout


@pytest.mark.parametrize("netlist, holds", [("nmos_640_w6409.spice", None), ("nmos_640_w6411.spice", "0.641"),
                                            ("nmos_640_w6389.spice", "0.639"), ("nmos_640_ng2.spice", None),
                                            ("nmos_640_m2.spice", None)])
def test_bench_cell_against_the_extracted_netlist(tmp_path, layouts, netlist, holds):
    proc = bench(tmp_path, ["nmos_640"], netlist=netlist)
    assert (proc.returncode == 0) == (holds is None), proc.stdout + proc.stderr
    if holds:
        assert "the decks extract 0.640 um of sg13_lv_nmos L=0.13" in proc.stderr
        assert f"holds {holds} um" in proc.stderr


def test_bench_cell_missing_from_the_netlist(tmp_path, layouts):
    proc = bench(tmp_path, ["nmos_640", "nmos_645"], netlist="thick_oxide.spice", bench_cell="nmos_645")
    assert proc.returncode == 1
    assert "0 .subckt nmos_645, not one" in proc.stderr


def test_deck_that_could_not_run_fails(tmp_path, layouts):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    proc = bench(tmp_path, ["nmos_640"], block=str(garbled))
    assert proc.returncode == 1
    assert "the deck could not run: error input" in proc.stderr
    assert "unclassified =" not in proc.stdout


def test_missing_cell_gds_fails(tmp_path, layouts):
    proc = bench(tmp_path, ["nmos_640", "nokit_cell"])
    assert proc.returncode == 1
    assert "nokit_cell.gds not found" in proc.stderr


@pytest.mark.parametrize("deck, says", [
    ("stub_no_count.lvs", "no count line for WO.EXT"),
    ("stub_status_differs.lvs", "the summary says status 0 but the deck exited 1"),
    ("stub_no_summary.lvs", "no summary"),
])
def test_unread_summary_fails(tmp_path, layouts, deck, says):
    proc = bench(tmp_path, ["nmos_640"], deck=deck)
    assert proc.returncode == 1
    assert says in proc.stderr


@pytest.mark.parametrize("netlist, ours, theirs", [
    ("nmos_640_extra_pmos.spice", "0.000 um of sg13_lv_pmos", "1.000 um"),
    ("nmos_640_no_device.spice", "0.640 um of sg13_lv_nmos", "0.000 um"),
    ("nmos_640_hv.spice", "0.000 um of sg13_hv_nmos", "0.640 um"),
])
def test_bench_cell_model_on_one_side_only(tmp_path, layouts, netlist, ours, theirs):
    proc = bench(tmp_path, ["nmos_640"], netlist=netlist)
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert f"the decks extract {ours} L=0.13 and" in proc.stderr and f"holds {theirs}" in proc.stderr


def test_stale_netlist_is_not_read(tmp_path, layouts):
    # Leave a netlist that would pass the width check where the stub deck writes none
    stale = tmp_path / "work" / "cells" / "netlist.cir"
    stale.parent.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "nmos_640.spice"), stale)
    proc = bench(tmp_path, ["nmos_640"], deck="stub_no_netlist.lvs")
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert f"cannot read {stale}" in proc.stderr


GOOD = pathlib.Path(CASES) / "summary_good.txt"


def test_summary_read():
    counts, cells = decks.read_summary(GOOD, 1)
    assert counts == {"WO.EXT": 1, "compare": 0}
    assert cells == {"cell_a": 1, "cell_b": 0}


@pytest.mark.parametrize("change, says", [
    (("count compare 0\n", "count compare 0\ncount WO.EXT 0\n"), "a second count line for WO.EXT"),
    (("count compare 0\n", "count WO.EXT 2\ncount compare 0\n"), "a second count line for WO.EXT"),
    (("cell cell_b status 0 WO.EXT 0\n", "cell cell_b status 0 WO.EXT 0\ncell cell_a status 0 WO.EXT 0\n"),
     "a second cell line for cell_a"),
    (("joins 1\n", "joins 1\nnokit words\n"), "cannot read the line 'nokit words'"),
    (("joins 1\n", "joins one\n"), "cannot read the line 'joins one'"),
    (("devices 1 nets 3", "devices 1"), "cannot read the line 'compare cell_b match devices 1'"),
    (("-> VDD (bulk of 1 PMOS)", "-> VDD"), "cannot read the line 'join cell_a NWell with no tie -> VDD'"),
    (("joins 1\n", "joins 1\nstatus 0\n"), "cannot read the line 'status 0'"),
    (("count WO.EXT 1\n", "count WO.EXT\n"), "cannot read the line 'count WO.EXT'"),
    (("count WO.EXT 1\n", ""), "no count line for WO.EXT"),
])
def test_summary_refused(tmp_path, change, says):
    path = tmp_path / "summary.txt"
    text = GOOD.read_text()
    assert change[0] in text
    path.write_text(text.replace(*change, 1))
    with pytest.raises(decks.BenchError, match=re.escape(says)):
        decks.read_summary(path, 1)
