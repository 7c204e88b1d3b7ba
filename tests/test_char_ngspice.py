"""Characteriser ngspice tests"""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from char import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25.0}


def char(*args, kit=KIT):
    """Run `python3 -m char` from the project root with PDK_ROOT set to kit."""
    environment = dict(os.environ, PDK_ROOT=str(kit))
    return subprocess.run([sys.executable, "-m", "char", *map(str, args)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def extracted(folder, *cells):
    """A folder of netlists named as signoff extract names them, from the schematics."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        shutil.copy(ROOT / "cells" / cell / f"{cell}.spice", folder / f"{cell}.spice")
    return folder


def liberty_args(tmp_path, netlists, *more):
    return ["liberty", "--cells", "wo_inv_1", "--corner", "typ_1p20V_25C",
            "--config", CASES / "small_inv.toml", "--name", "small", "--extracted", netlists,
            "--lef", ROOT / "lef" / "wovix.lef", "--out", tmp_path / "lib",
            "--work", tmp_path / "work", "--jobs", "2", *more]


# Model file.

def test_model_lines_of_the_kit():
    lines = ngspice.model_lines(TYPICAL)
    models = KIT / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    assert lines == [f".lib {models} mos_tt", ".temp 25.0"]


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SpiceError, match="no model file .*cornerMOSlv.lib"):
        ngspice.model_lines(TYPICAL)


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(ngspice.SpiceError, match="no kit .spiceinit"):
        ngspice.run(tmp_path / "run", (CASES / "divider.sp").read_text(), ["divider.txt"])


def test_cli_missing_model_file_fails(tmp_path):
    netlists = extracted(tmp_path / "extracted", "wo_inv_1")
    (tmp_path / "kit").mkdir()
    proc = char(*liberty_args(tmp_path, netlists), kit=tmp_path / "kit")
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert proc.stderr.startswith("char: no model file ")
    assert "cornerMOSlv.lib" in proc.stderr
    assert "Traceback" not in proc.stderr
    assert not (tmp_path / "lib" / "small_typ_1p20V_25C.lib").exists()


# Command line.

def test_cli_small_run_writes_liberty(tmp_path):
    # Run the control case: the same command with the kit in place.
    netlists = extracted(tmp_path / "extracted", "wo_inv_1")
    proc = char(*liberty_args(tmp_path, netlists))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    text = (tmp_path / "lib" / "small_typ_1p20V_25C.lib").read_text()
    assert "cell (wo_inv_1)" in text
    assert "timing_sense : negative_unate;" in text


def test_cli_missing_extracted_netlist_fails(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    proc = char(*liberty_args(tmp_path, netlists))
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert proc.stderr.startswith("char: no extracted netlist ")
    assert "wo_inv_1.spice" in proc.stderr


def test_cli_missing_tap_netlist_fails(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    args = liberty_args(tmp_path, netlists)
    args[args.index("wo_inv_1")] = "wo_tap"
    proc = char(*args)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert proc.stderr.startswith("char: ") and "wo_tap.spice" in proc.stderr


def test_cli_unknown_cell_fails(tmp_path):
    args = liberty_args(tmp_path, tmp_path)
    args[args.index("wo_inv_1")] = "wo_nosuch_1"
    proc = char(*args)
    assert proc.returncode == 2
    assert proc.stderr.startswith("char: not in ")


def test_cli_unknown_corner_fails_clearly(tmp_path):
    args = liberty_args(tmp_path, extracted(tmp_path / "extracted", "wo_inv_1"))
    args[args.index("typ_1p20V_25C")] = "nocorner"
    proc = char(*args)
    assert proc.returncode == 2
    assert proc.stderr.startswith("char: ") and "nocorner" in proc.stderr


def test_cli_garbled_lef_fails_clearly(tmp_path):
    lef = tmp_path / "garbled.lef"
    lef.write_text("MACRO wo_inv_1\n  SIZE 1.440 BY ;\nEND wo_inv_1\n")
    args = liberty_args(tmp_path, extracted(tmp_path / "extracted", "wo_inv_1"))
    args[args.index("--lef") + 1] = lef
    proc = char(*args)
    assert proc.returncode == 2
    assert proc.stderr.startswith("char: ") and "SIZE" in proc.stderr


# ngspice runs.

def test_run_divider(tmp_path):
    ngspice.run(tmp_path / "run", (CASES / "divider.sp").read_text(), ["divider.txt"])
    assert (tmp_path / "run" / ".spiceinit").is_file()
    _, (middle, top) = ngspice.read_columns(tmp_path / "run" / "divider.txt", 2)
    assert middle.tolist() == pytest.approx([0.9], abs=1e-9)
    assert top.tolist() == pytest.approx([1.2], abs=1e-9)


def test_run_unknown_subcircuit_fails(tmp_path):
    deck = (CASES / "unknown_subckt.sp").read_text()
    with pytest.raises(ngspice.SpiceError, match="unknown subckt"):
        ngspice.run(tmp_path / "run", deck, ["divider.txt"])


def test_run_without_expected_output_fails(tmp_path):
    deck = (CASES / "no_wrdata.sp").read_text()
    with pytest.raises(ngspice.SpiceError, match="wrote no divider.txt"):
        ngspice.run(tmp_path / "run", deck, ["divider.txt"])


def test_run_without_pdk_root_in_environment(tmp_path, monkeypatch):
    # Fail outright, not as the listed miss, if the default kit is not here.
    assert (pathlib.Path("/opt/pdk") / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").is_file()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    ngspice.run(tmp_path / "run", (CASES / "divider.sp").read_text(), ["divider.txt"])


# wrdata files.

def test_read_columns_good():
    time, (first, second) = ngspice.read_columns(CASES / "wrdata_good.txt", 2)
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert first.tolist() == [0.1, 0.2, 0.3]
    assert second.tolist() == [1.2, 1.2, 1.2]


@pytest.mark.parametrize("name, message", [
    ("wrdata_word.txt", "not a number"),
    ("wrdata_columns.txt", "3 fields, expected 4"),
    ("wrdata_nan.txt", "not finite"),
    ("wrdata_empty.txt", "no data"),
    ("wrdata_blank.txt", "no data"),
])
def test_read_columns_garbled_fails(name, message):
    with pytest.raises(ngspice.SpiceError, match=message):
        ngspice.read_columns(CASES / name, 2)


def test_read_columns_wrong_count_fails():
    with pytest.raises(ngspice.SpiceError, match="4 fields, expected 6"):
        ngspice.read_columns(CASES / "wrdata_good.txt", 3)


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        ngspice.read_columns(tmp_path / "none.txt", 2)


# A cell set up as a tap must hold no transistor.
def test_tap_with_devices_fails(tmp_path):
    netlists = extracted(tmp_path / "extracted", "wo_inv_1")
    shutil.copy(netlists / "wo_inv_1.spice", netlists / "wo_tap.spice")
    text = (netlists / "wo_tap.spice").read_text().replace("wo_inv_1", "wo_tap")
    (netlists / "wo_tap.spice").write_text(text)
    args = liberty_args(tmp_path, netlists)
    args[args.index("wo_inv_1")] = "wo_tap"
    proc = char(*args)
    assert proc.returncode == 2
    assert "kind tap but it holds devices" in proc.stderr
