"""Characteriser second-simulation tests"""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from char import libread, ngspice  # noqa: E402
from workspace import shared_build, work  # noqa: E402

CELL = "wo_inv_1"
LIBERTY = {"typ_1p20V_25C": ROOT / "lib/wovix_typ_1p20V_25C.lib",
           "slow_1p08V_125C": ROOT / "lib/wovix_slow_1p08V_125C.lib"}
# The fastest input transition and smallest load of the cell's tables.
SLEW_NS, LOAD_PF = 0.0186, 0.001
# Any frequency far below the devices' transit frequency: 1 MHz and 1 GHz gave the same C_Y.
FREQUENCY = 1e8


def corner(name):
    data = tomllib.loads((ROOT / "signoff/wovix.limits.toml").read_text())
    found = [c for c in data["corner"] if c["name"] == name]
    assert len(found) == 1, f"signoff/wovix.limits.toml: {len(found)} corners named {name}"
    return {"process": found[0]["process"], "vdd": float(found[0]["vdd"]), "temp": float(found[0]["temp"])}


def models(point):
    """Kit model lines, written here rather than taken from char/."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    library = kit / "libs.tech/ngspice/models/cornerMOSlv.lib"
    assert library.is_file(), f"no model file {library}"
    return [f".lib {library} mos_{point['process']}", f".temp {point['temp']:g}"]


def extracted(cell):
    """A copy of the cell's extracted netlist in this worker's folder, extracted first if it is missing."""
    path = ROOT / "build/extracted" / f"{cell}.spice"
    # Extract and copy under the lock, since another worker may be writing build/extracted.
    with shared_build("extracted"):
        if not path.is_file():
            result = subprocess.run(["signoff", "extract", "signoff/wovix.toml", cell], cwd=ROOT,
                                    capture_output=True, text=True)
            assert result.returncode == 0, f"signoff extract failed:\n{result.stdout}{result.stderr}"
        assert path.is_file(), f"signoff extract wrote no {path}"
        copy = work("extracted") / path.name
        shutil.copy(path, copy)
    return copy


@pytest.fixture(scope="module")
def netlist():
    return extracted(CELL)


def elements(path):
    """Devices (name, d, g, s, b, model, parameters) and capacitors (a, b, farads) of the cell."""
    text = re.sub(r"\n\+", " ", path.read_text())
    devices, capacitors = [], []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            assert fields[1:] == [CELL, "A", "Y", "VDD", "VSS"], f"{path}: ports {fields[1:]}"
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x"):
            devices.append((fields[0], *fields[1:5], fields[5], " ".join(fields[6:])))
        elif inside and word.startswith("c"):
            capacitors.append((fields[1], fields[2], float(fields[3])))
        else:
            # Only transistors and wiring capacitors keep the one-device leakage sum whole.
            raise AssertionError(f"{path}: unexpected line {line!r}")
    assert sorted(d[5] for d in devices) == ["sg13_lv_nmos", "sg13_lv_pmos"], f"{path}: devices {devices}"
    return devices, capacitors


def cell_group(path):
    assert path.is_file(), f"no Liberty {path}"
    return libread.parse(path.read_text()).one("cell", CELL)


def tag(state):
    """A Liberty condition as a name for ngspice and folders: !A&Y as nA_Y."""
    return state.replace("!", "n").replace("&", "_")


def print_values(text, names):
    """Values of `print` and `meas` lines of an ngspice log; each must be there once."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{name}\s*=\s*(\S+)", text, flags=re.M)
        assert len(matches) == 1, f"ngspice printed {name} {len(matches)} times"
        found[name] = float(matches[0])
    return found


# Internal energy

def liberty_edges(path, slew_ns, load_pf):
    """rise_power and fall_power of A to Y at one point, in J."""
    power = cell_group(path).one("pin", "Y").one("internal_power")
    assert power.get("related_pin") == "A", f"internal_power related to {power.get('related_pin')}"
    return tuple(libread.lookup(libread.read_table(power.one(edge)), slew_ns, load_pf) * 1e-12
                 for edge in ("rise_power", "fall_power"))


def node_capacitance(folder, point, netlist, levels):
    """Small-signal capacitance of Y to everything else, and its share to each source, in F."""
    vdd = point["vdd"]
    lines = [f"* {CELL} capacitance of Y", *models(point), f".include {netlist}",
             f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"Vpin_A A 0 {levels['A'] * vdd}",
             f"Vprobe Y 0 dc {levels['Y'] * vdd} ac 1", f"Xcell A Y VDD VSS {CELL}",
             ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             # Take current into Y from the probe, out of Y through each other source.
             f"let total = -imag(i(Vprobe)) / (2 * pi * {FREQUENCY:g})",
             *(f"let {n} = imag(i({s})) / (2 * pi * {FREQUENCY:g})"
               for n, s in (("to_vdd", "Vvdd"), ("to_vss", "Vvss"), ("to_a", "Vpin_A"))),
             "print total to_vdd to_vss to_a", ".endc", ".end", ""]
    text = ngspice.run(folder, "\n".join(lines), [])
    found = print_values(text, ["total", "to_vdd", "to_vss", "to_a"])
    shares = found["to_vdd"] + found["to_vss"] + found["to_a"]
    assert shares == pytest.approx(found["total"], rel=1e-3, abs=0), f"capacitance shares {found}"
    return found


def energy_faults(rise, fall, hand):
    """Why (rise, fall) in J does not fit half the hand estimate each; empty if it does."""
    faults = []
    for edge, value in (("rise", rise), ("fall", fall)):
        if not 0.8 * hand / 2 <= value <= 1.3 * hand / 2:
            faults.append(f"{edge} {value * 1e15:.3f} fJ outside 0.8-1.3 x {hand / 2 * 1e15:.3f} fJ")
    return faults


@pytest.fixture(scope="module")
def hand_energy(netlist, tmp_path_factory):
    """(C_Y + C_AY) x VDD^2 at the typical corner, with its parts."""
    point = corner("typ_1p20V_25C")
    folder = tmp_path_factory.mktemp("capacitance")
    found = {state: node_capacitance(folder / tag(state), point, netlist, levels)
             for state, levels in STATES.items()}
    node = sum(f["total"] for f in found.values()) / len(found)
    _, capacitors = elements(netlist)
    wiring = sum(c for a, b, c in capacitors if {a, b} == {"A", "Y"})
    assert wiring > 0, f"{netlist}: no A-Y wiring capacitor"
    return {"states": found, "node": node, "wiring": wiring, "vdd": point["vdd"],
            "energy": (node + wiring) * point["vdd"] ** 2}


# A=0 holds Y high, A=1 holds it low.
STATES = {"!A&Y": {"A": 0, "Y": 1}, "A&!Y": {"A": 1, "Y": 0}}


# Physics at this fast edge and small load:
# - Over a cycle, node Y swings by VDD each way: its small-signal capacitance to everything else,
#   C_Y (the mean of the two states), and C_load are charged from VDD and emptied into VSS, and the
#   A-Y wiring capacitor C_AY swings by 2 x VDD (Miller). Less C_load x VDD^2, the cycle's supply
#   energy is about (C_Y + C_AY) x VDD^2.
# - char/ gives each edge the mean of VDD's and VSS's energy less half of C_load x VDD^2, so rising Y
#   (charge drawn from VDD) and falling Y (charge returned to VSS) each carry about half of it.
# - Left out, adding energy: short-circuit charge, small at an 18.6 ps input, and the gate-drain part
#   of the Y-A coupling, counted once in C_Y though it swings by more than VDD.
# Tolerance: each edge within 0.8-1.3 x half the hand estimate (the window reaches further up, as
# both omissions add energy). When written, the hand estimate was 2.819 fJ, rise 1.573 fJ and fall
# 1.570 fJ (1.12 and 1.11 x half of it). The two edges differ by 0.2 % here, so a swap is left to
# test_edge_energy_matches_periodic_run.
def test_internal_energy_matches_node_capacitance(hand_energy):
    rise, fall = liberty_edges(LIBERTY["typ_1p20V_25C"], SLEW_NS, LOAD_PF)
    hand = hand_energy["energy"]
    print(f"C_Y {hand_energy['node'] * 1e15:.4f} fF by state "
          f"{ {s: {k: round(v * 1e15, 4) for k, v in f.items()} for s, f in hand_energy['states'].items()} }, "
          f"C_AY {hand_energy['wiring'] * 1e15:.4f} fF, hand {hand * 1e15:.4f} fJ, "
          f"Liberty rise {rise * 1e15:.4f} fJ fall {fall * 1e15:.4f} fJ")
    assert not energy_faults(rise, fall, hand), energy_faults(rise, fall, hand)


# Planted faults: each patch of tests/faults/ plants one in a copy of char/, which then
# characterises the cell at the test's point; the copy without a patch must pass.
ENERGY_FAULTS = {"load twice": "char_load_twice", "load never": "char_load_never",
                 "doubled": "char_energy_doubled", "halved": "char_energy_halved",
                 "first convention": "char_first_convention"}


def planted_verdict(fault, faults, where=""):
    """The copy as is must show no fault; a patched copy must show one."""
    if fault == "as is":
        assert not faults, faults
    else:
        assert faults, f"{fault} passes{where}"


def copy_char(patch, config_lines, cell, name, folder, jobs=1):
    """Liberty of cell at one corner from a copy of char/ with patch applied, or none."""
    copy = folder / "project"
    for part in ("char", "scripts"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "signoff").mkdir()
    shutil.copy2(ROOT / "signoff/wovix.limits.toml", copy / "signoff")
    if patch:
        with open(ROOT / "tests/faults" / f"{patch}.patch") as text:
            subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=text, check=True)
    config = copy / "point.toml"
    config.write_text("\n".join(config_lines + [""]))
    netlists = extracted(cell).parent
    result = subprocess.run([sys.executable, "-m", "char", "liberty", "--config", str(config), "--cells", cell,
                             "--corner", name, "--name", "point", "--extracted", str(netlists),
                             "--lef", str(ROOT / "lef/wovix.lef"), "--out", str(folder / "lib"),
                             "--work", str(folder / "work"), "--jobs", str(jobs)],
                            cwd=copy, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, f"char/ copy with {patch} failed:\n{result.stdout}{result.stderr}"
    return folder / "lib" / f"point_{name}.lib"


def copy_liberty(patch, name, slew_ns, load_pf, folder):
    """wo_inv_1's Liberty at one point from a copy of char/ with patch applied, or none."""
    # Put the point at the first index of a 2 x 2 table.
    return copy_char(patch, ["[common]", f"slew_ns = {slew_ns}", f"load_pf = {load_pf}", f"[cell.{CELL}]",
                             'kind = "logic"', 'functions = { Y = "!A" }', f"slews_ns = [{slew_ns}, {2 * slew_ns}]",
                             f"loads_pf = [{load_pf}, {2 * load_pf}]"], CELL, name, folder)


# When written, with the hand estimate above, the copies gave rise and fall of 0.853 and 0.850 fJ
# (load twice, 0.61 x half the estimate), 2.293 and 2.290 (load never, 1.63 x), 3.145 and 3.140
# (doubled), 0.786 and 0.785 (halved), 3.607 and -0.464 (first convention); the copy as is 1.573
# and 1.570.
@pytest.mark.parametrize("fault", ["as is", *ENERGY_FAULTS])
def test_planted_energy_fault_fails(fault, hand_energy, tmp_path):
    path = copy_liberty(ENERGY_FAULTS.get(fault), "typ_1p20V_25C", SLEW_NS, LOAD_PF, tmp_path)
    rise, fall = liberty_edges(path, SLEW_NS, LOAD_PF)
    faults = energy_faults(rise, fall, hand_energy["energy"])
    print(f"{fault}: rise {rise * 1e15:.3f} fJ fall {fall * 1e15:.3f} fJ: {faults}")
    planted_verdict(fault, faults, f": rise {rise:.4g} J, fall {fall:.4g} J")


# Periodic run

HALF_PERIOD_VALUES = ["vdd_low", "vss_low", "vdd_high", "vss_high", "vdd_up", "vss_up", "vdd_down", "vss_down"]


def square_wave(vdd, slew_ns, period, delay=0.1e-9, periods=3):
    """A pwl square wave that starts at {low}, and the second period's start, middle and stop.

    Each half period of the second runs from 50 ps before an input edge to 50 ps before the next.
    """
    ramp = slew_ns * 1e-9 / 0.6
    points = []
    for number in range(periods):
        edge = delay + number * period
        points += [(edge, 0 if number else "{low}"), (edge + ramp, vdd), (edge + period / 2, vdd),
                   (edge + period / 2 + ramp, 0), (edge + period - 0.05e-9, 0)]
    start = delay + period - 0.05e-9
    wave = f"pwl(0 {{low}} {' '.join(f'{time:.9g} {level}' for time, level in points)})"
    return wave, start, start + period / 2, start + period


def half_period_control(vdd, period, start, middle, stop):
    """Control lines: static currents of each input level, then VDD's and VSS's charge each half."""
    return [".control", "set num_threads=1",
            # Take static currents from the operating point of each state, not the waveform.
            "op", "let vdd_low = i(Vvdd)", "let vss_low = i(Vvss)", "print vdd_low vss_low",
            f"alterparam low={vdd}", "reset", "op", "let vdd_high = i(Vvdd)", "let vss_high = i(Vvss)",
            "print vdd_high vss_high", "alterparam low=0", "reset",
            f"tran 0.5p {stop + 0.01e-9:.6g} 0 {period / 1999:.6g}",
            *(f"meas tran {name} integ i({source}) from={begin:.6g} to={end:.6g}"
              for name, source, begin, end in (("vdd_up", "Vvdd", start, middle), ("vss_up", "Vvss", start, middle),
                                               ("vdd_down", "Vvdd", middle, stop),
                                               ("vss_down", "Vvss", middle, stop))),
            ".endc", ".end", ""]


def edge_energy(folder, point, slew_ns, load_pf, period):
    """(rise, fall) internal energy of Y, in J, from one period of a square wave on A.

    Each half period, from 50 ps before an input edge to 50 ps before the next, is one output edge:
    the mean of VDD's and VSS's energy in it, less static power from the operating points and
    half of C_load x VDD^2.
    """
    vdd = point["vdd"]
    wave, start, middle, stop = square_wave(vdd, slew_ns, period)
    lines = [f"* {CELL} energy of each edge", *models(point), f".include {extracted(CELL)}",
             ".param low=0", f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"Vpin_A A 0 {wave}",
             f"Cload Y 0 {load_pf}p", f"Xcell A Y VDD VSS {CELL}",
             *half_period_control(vdd, period, start, middle, stop)]
    found = print_values(ngspice.run(folder, "\n".join(lines), []), HALF_PERIOD_VALUES)
    static_vdd = (found["vdd_low"] + found["vdd_high"]) / 2 * period / 2
    static_vss = (found["vss_low"] + found["vss_high"]) / 2 * period / 2
    load = load_pf * 1e-12 * vdd ** 2

    def edge(half):
        # VDD's current is negative while it delivers; VSS's positive while it takes charge back.
        drawn = -vdd * (found[f"vdd_{half}"] - static_vdd)
        returned = vdd * (found[f"vss_{half}"] - static_vss)
        return (drawn + returned) / 2 - load / 2
    # A rises in the first half: Y falls.
    return edge("down"), edge("up")


# The periodic run and char/'s edge runs are the same transient physics on the same netlist; they
# differ in step control, in the static power subtracted, in the integration, and in each edge
# starting from a held state rather than a settled period. Both points agreed to 0.11 % or better
# when written, so 1 % is the tolerance. The points are those of the committed Liberty where
# wo_inv_1's two edges differ most, 4.40 % (slow) and 3.96 % (typical), so the edges swapped miss
# by more than 3 %; a factor of two, or C_load x VDD^2 not halved, misses by 25 % or more.
EDGES = [
    pytest.param(("slow_1p08V_125C", 2.5074, 0.039, 30e-9), id="slow-2.5074ns-0.039pF"),
    pytest.param(("typ_1p20V_25C", 0.3294, 0.001, 20e-9), id="typ-0.3294ns-0.001pF"),
]


@pytest.fixture(scope="module", params=EDGES)
def edges(request, netlist, tmp_path_factory):
    name, slew_ns, load_pf, period = request.param
    periodic = edge_energy(tmp_path_factory.mktemp("periodic"), corner(name), slew_ns, load_pf, period)
    return name, slew_ns, load_pf, liberty_edges(LIBERTY[name], slew_ns, load_pf), periodic


def edge_faults(liberty, periodic):
    """Edges of the Liberty further than 1 % from the periodic run's; empty if none."""
    return [f"{edge} {found * 1e15:.4f} fJ, periodic run {expected * 1e15:.4f} fJ"
            for edge, found, expected in zip(("rise", "fall"), liberty, periodic)
            if found != pytest.approx(expected, rel=0.01, abs=0)]


def test_edge_energy_matches_periodic_run(edges):
    name, _, _, liberty, periodic = edges
    print(f"{name}: Liberty rise {liberty[0] * 1e15:.4f} fall {liberty[1] * 1e15:.4f} fJ, periodic run "
          f"rise {periodic[0] * 1e15:.4f} fall {periodic[1] * 1e15:.4f} fJ")
    assert not edge_faults(liberty, periodic), edge_faults(liberty, periodic)


EDGE_FAULTS = {"swapped": "char_edges_swapped", "doubled": "char_energy_doubled",
               "load not halved": "char_load_twice"}


@pytest.mark.parametrize("fault", ["as is", *EDGE_FAULTS])
def test_planted_edge_fault_fails(fault, edges, tmp_path):
    name, slew_ns, load_pf, _, periodic = edges
    path = copy_liberty(EDGE_FAULTS.get(fault), name, slew_ns, load_pf, tmp_path)
    planted = liberty_edges(path, slew_ns, load_pf)
    faults = edge_faults(planted, periodic)
    print(f"{fault} at {name}: {faults}")
    planted_verdict(fault, faults, f" at {name}")


# Convention beside the kit's

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


# char/ on the kit's own inverter and buffer at one point of their tables, beside the kit's
# Liberty. When written, sg13g2_inv_1 gave rise 1.696 and fall 1.849 fJ against the kit's 1.711
# and 1.753 (0.99 and 1.05), sg13g2_buf_2 10.13 and 9.81 fJ against 10.18 and 10.05 (0.99 and
# 0.98). The first convention gave 3.92 and -0.38 fJ for sg13g2_inv_1.
@pytest.mark.parametrize("cell, output, sense, load_pf", [("sg13g2_inv_1", "Y", "negative_unate", 0.0234),
                                                          ("sg13g2_buf_2", "X", "positive_unate", 0.0468)])
def test_energy_convention_matches_kit(cell, output, sense, load_pf, tmp_path):
    from char import combinational, expr, setup
    slew_ns = 0.0966
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    netlist = extracted(cell).resolve()
    name = "typ_1p20V_25C"
    point = dict(corner(name), name=name)
    function = "!A" if sense == "negative_unate" else "A"
    setup_cell = {"name": cell, "inputs": ["A"], "functions": {output: (function, expr.parse(function))},
                  "slews_ns": [slew_ns], "loads_pf": [load_pf]}
    result = combinational.arc_job(setup_cell, point, netlist, setup.ports(netlist, cell), "A", output, {},
                                   sense, tmp_path / "arc")
    power = libread.parse((kit / KIT_LIBERTY).read_text()).one("cell", cell).one("pin", output)
    power = [g for g in power.find("internal_power") if g.get("related_pin") == "A"]
    assert len(power) == 1, f"{cell}: {len(power)} internal_power groups from A"
    for edge in ("rise", "fall"):
        ours = result[edge]["energy"][0, 0] * 1e3
        theirs = libread.lookup(libread.read_table(power[0].one(f"{edge}_power")), slew_ns, load_pf) * 1e3
        print(f"{cell} {edge}: char/ {ours:.4f} fJ, kit {theirs:.4f} fJ, {ours / theirs:.3f}")
        assert ours == pytest.approx(theirs, rel=0.10, abs=0), f"{cell} {edge}: char/ {ours:.4f} fJ, kit {theirs:.4f} fJ"
