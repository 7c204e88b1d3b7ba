"""Adder pass input capacitance, second simulation"""
import itertools
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from char import libread  # noqa: E402
from workspace import shared_build  # noqa: E402

CELL = "wo_fa14tg_1"
DECK = ROOT / "tests/cases/char/fa_pass_capacitance.sp"
LIBERTY = ROOT / "lib/wovix_typ_1p20V_25C.lib"
VDD = 1.2
PINS = ("A", "CI")
# Side states in the deck's order: B CI for A, A B for CI.
STATES = tuple(itertools.product((0, 1), repeat=2))
# 1 %: this deck, with its own steps and run length, lay within 0.1 % of char/'s figures, and the
# least load lowers A by 7 % and CI by 11 %.
TOLERANCE = 0.01
CHARGE = re.compile(r"^CHARGE ([01]) (A|CI) (\S+) (\S+) (\S+) (\S+) (\S+)$", re.M)


@pytest.fixture(scope="module")
def adder():
    return libread.parse(LIBERTY.read_text()).one("cell", CELL)


@pytest.fixture(scope="module")
def farads(adder, tmp_path_factory):
    """{(most, pin, state, edge): pin capacitance in pF} from one ngspice run of the deck."""
    folder = tmp_path_factory.mktemp("pass_capacitance")
    netlist = ROOT / "build/extracted" / f"{CELL}.spice"
    with shared_build("extracted"):
        if not netlist.is_file():
            subprocess.run(["signoff", "extract", "signoff/wovix.toml", CELL], cwd=ROOT, check=True,
                           capture_output=True, timeout=600)
        shutil.copy(netlist, folder / netlist.name)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(kit / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    shutil.copy(DECK, folder / "run.sp")
    # Write the loads of S and CO from the Liberty.
    loads = [f"{output.lower()}_{end}={float(adder.one('pin', output).get(f'{end}_capacitance'))}p"
             for output in ("S", "CO") for end in ("max", "min")]
    (folder / "loads.inc").write_text(f".param {' '.join(loads)}\n")
    environment = dict(os.environ, PDK_ROOT=str(kit), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                         text=True, timeout=120)
    text = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"^\s*error", text, re.I | re.M), text[-2000:]
    found = {}
    for most, pin, u, w, v0, v1, charge in CHARGE.findall(text):
        rising = (float(v0), float(v1)) == (0.0, VDD)
        assert rising or (float(v0), float(v1)) == (VDD, 0.0), f"{pin} from {v0} to {v1}"
        key = (int(most), pin, (round(float(u) / VDD), round(float(w) / VDD)), "rise" if rising else "fall")
        assert key not in found, f"{key} twice"
        # Take the source's charge over the swing: it delivers current out of its + node.
        found[key] = (-float(charge) if rising else float(charge)) / VDD * 1e12
        assert found[key] > 0, f"{key}: {charge} C"
    assert len(found) == 2 * len(PINS) * len(STATES) * 2, text[-2000:]
    return found


def worst(farads, most, pin, edge):
    return max(farads[(most, pin, state, edge)] for state in STATES)


# The deck runs mos_tt at 1.2 V and 25 C, as the Liberty's header and conditions give.
def test_deck_corner_is_the_liberty():
    text = LIBERTY.read_text()
    library = libread.parse(text)
    assert float(library.get("nom_voltage")) == VDD and float(library.get("nom_temperature")) == 25
    assert "section mos_tt" in text.split("*/")[0]


@pytest.mark.parametrize("pin", PINS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_liberty_is_the_worst_state_at_max_capacitance(farads, adder, pin, edge):
    liberty = float(adder.one("pin", pin).get(f"{edge}_capacitance"))
    assert liberty == pytest.approx(worst(farads, 1, pin, edge), rel=TOLERANCE)


@pytest.mark.parametrize("pin", PINS)
def test_capacitance_is_the_larger_edge(farads, adder, pin):
    liberty = float(adder.one("pin", pin).get("capacitance"))
    assert liberty == pytest.approx(max(worst(farads, 1, pin, "rise"), worst(farads, 1, pin, "fall")),
                                    rel=TOLERANCE)


def test_check_catches_a_wrong_load_or_state(farads, adder):
    """The least load, the least state, or the first or the last state would each miss somewhere."""
    def misses(pick):
        return [(pin, edge) for pin in PINS for edge in ("rise", "fall")
                if abs(pick(pin, edge) / float(adder.one("pin", pin).get(f"{edge}_capacitance")) - 1) > TOLERANCE]
    assert len(misses(lambda pin, edge: worst(farads, 0, pin, edge))) == 4
    assert len(misses(lambda pin, edge: min(farads[(1, pin, s, edge)] for s in STATES))) == 4
    assert misses(lambda pin, edge: farads[(1, pin, STATES[0], edge)])
    assert misses(lambda pin, edge: farads[(1, pin, STATES[-1], edge)])
