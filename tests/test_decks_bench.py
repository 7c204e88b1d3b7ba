"""Decks bench tests"""
import os
import subprocess
import sys

import pytest

from test_decks import CASES, LAYOUTS, ROOT, layouts  # noqa: F401

BENCH = os.path.join(ROOT, "benches", "decks.py")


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
