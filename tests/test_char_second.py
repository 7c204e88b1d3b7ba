"""Characteriser second-simulation tests"""
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from char import libread, ngspice  # noqa: E402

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
    """The cell's extracted netlist, extracted first if it is missing."""
    path = ROOT / "build/extracted" / f"{cell}.spice"
    if not path.is_file():
        result = subprocess.run(["signoff", "extract", "signoff/wovix.toml", cell], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, f"signoff extract failed:\n{result.stdout}{result.stderr}"
    assert path.is_file(), f"signoff extract wrote no {path}"
    return path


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


def cell_group(name):
    path = LIBERTY[name]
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


# Leakage

def device_power(folder, point, devices, states):
    """Static power of each state, each device alone with its terminals at that state's levels."""
    vdd = point["vdd"]
    lines = [f"* {CELL} one-device leakage", *models(point)]
    terminals = []
    for state, levels in states.items():
        for name, *nodes, model, parameters in devices:
            label = f"{tag(state)}_{name}"
            pins = [f"{label}_{t}" for t in "dgsb"]
            lines.append(f"X{label} {' '.join(pins)} {model} {parameters}")
            for pin, node in zip(pins, nodes):
                lines.append(f"V{pin} {pin} 0 {levels[node] * vdd}")
                terminals.append((state, f"V{pin}", levels[node] * vdd))
    lines += [".control", "set num_threads=1", "op",
              *(f"print i({source})" for _, source, _ in terminals), ".endc", ".end", ""]
    text = ngspice.run(folder, "\n".join(lines), [])
    currents = print_values(text, [re.escape(f"i({s.lower()})") for _, s, _ in terminals])
    power = dict.fromkeys(states, 0.0)
    # Sum V x I delivered by each terminal source.
    for (state, source, volts), current in zip(terminals, currents.values()):
        power[state] -= volts * current
    return {state: watts * 1e12 for state, watts in power.items()}


# A=0 holds Y high: the NMOS is off (D=VDD, G=S=B=0), the PMOS on (S=D=B=VDD, G=0).
STATES = {"!A&Y": {"A": 0, "Y": 1, "VDD": 1, "VSS": 0},
          "A&!Y": {"A": 1, "Y": 0, "VDD": 1, "VSS": 0}}


@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_leakage_matches_device_sum(name, netlist, tmp_path):
    # The sum leaves out the extracted wiring capacitors, which carry no DC current, and the
    # microvolts by which Y sits off its rail in the cell; elements() fails on anything else.
    devices, _ = elements(netlist)
    hand = device_power(tmp_path / "leakage", corner(name), devices, STATES)
    cell = cell_group(name)
    liberty = {g.get("when"): float(g.get("value")) for g in cell.find("leakage_power")}
    assert set(liberty) == set(STATES), f"{name}: leakage states {sorted(liberty)}"
    print(f"{name} leakage pW: hand {hand}, Liberty {liberty}")
    for state in STATES:
        assert liberty[state] == pytest.approx(hand[state], rel=0.03, abs=0), \
            f"{name} {state}: Liberty {liberty[state]:.4g} pW, one-device sum {hand[state]:.4g} pW"


# Internal energy

def liberty_energy(name):
    """rise_power and fall_power of A to Y at the fastest transition and smallest load, in J."""
    pin = cell_group(name).one("pin", "Y")
    power = pin.one("internal_power")
    assert power.get("related_pin") == "A", f"internal_power related to {power.get('related_pin')}"
    return [libread.lookup(libread.read_table(power.one(edge)), SLEW_NS, LOAD_PF) * 1e-12
            for edge in ("rise_power", "fall_power")]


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
    """Why (rise, fall) in J does not fit the hand estimate; empty if it does."""
    faults = []
    if not 0.8 * hand <= rise + fall <= 1.3 * hand:
        faults.append(f"rise + fall {(rise + fall) * 1e15:.3f} fJ outside 0.8-1.3 x {hand * 1e15:.3f} fJ")
    if not rise > 0:
        faults.append(f"rise {rise * 1e15:.3f} fJ not positive")
    elif not abs(fall) < 0.25 * rise:
        faults.append(f"|fall| {abs(fall) * 1e15:.3f} fJ not below 0.25 x rise {rise * 1e15:.3f} fJ")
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


# Physics at this fast edge and small load:
# - Rising Y: the PMOS charges node Y, C_Y (its small-signal capacitance to everything else, the
#   mean of the two states the edge joins) and C_load, by VDD; A falls by VDD meanwhile, so the
#   A-Y wiring capacitor C_AY takes C_AY x VDD more (Miller). Supply energy is that charge times
#   VDD; less C_load x VDD^2 leaves rise ~ (C_Y + C_AY) x VDD^2.
# - Falling Y: the NMOS empties Y into VSS; the supply gives only short-circuit current, small at an
#   18.6 ps input, so fall ~ 0.
# - Left out, moving energy between the edges but cancelling over a cycle: charge held on the VDD
#   side of the PMOS (its channel and gate-source capacitance, the A-VDD wiring) is drawn on rising
#   Y and handed back on falling Y, while A's fast rise lifts Y above VDD through the Y-A coupling
#   and the PMOS returns that to VDD too. The committed fall_power is therefore negative.
# - Left out, adding energy: short-circuit charge, and the gate-drain part of the Y-A coupling,
#   counted once in C_Y though it swings by more than VDD.
# Tolerance: rise + fall within 0.8-1.3 x the hand estimate (the window reaches further up, as both
# omissions add energy), rise positive and |fall| below 0.25 x rise for the edges. When written,
# the hand estimate was 2.819 fJ, rise 3.607 fJ and fall -0.464 fJ (sum 1.12 x hand); rise alone is
# 1.28 x hand because of the shift above, so it is not held to a window of its own.
def test_internal_energy_matches_node_capacitance(hand_energy):
    rise, fall = liberty_energy("typ_1p20V_25C")
    hand = hand_energy["energy"]
    print(f"C_Y {hand_energy['node'] * 1e15:.4f} fF by state "
          f"{ {s: {k: round(v * 1e15, 4) for k, v in f.items()} for s, f in hand_energy['states'].items()} }, "
          f"C_AY {hand_energy['wiring'] * 1e15:.4f} fF, hand {hand * 1e15:.4f} fJ, "
          f"Liberty rise {rise * 1e15:.4f} fJ fall {fall * 1e15:.4f} fJ")
    assert not energy_faults(rise, fall, hand), energy_faults(rise, fall, hand)


# Each planted fault is outside the tolerance. With the numbers above and C_load x VDD^2 = 1.44 fJ:
# swapped edges give rise -0.464 fJ; C_load x VDD^2 taken twice on rise gives a sum of 1.703 fJ
# (0.60 x hand), not at all 4.583 fJ (1.63 x), on both edges 1.703 fJ (0.60 x); taken on falling
# instead of rising Y gives fall -1.904 fJ against rise 5.047 fJ (0.38 x); doubled 6.286 fJ (2.23 x),
# halved 1.571 fJ (0.56 x).
@pytest.mark.parametrize("fault", ["swapped", "load twice", "load never", "load on both",
                                   "load on falling", "doubled", "halved"])
def test_planted_energy_fault_fails(fault, hand_energy):
    rise, fall = liberty_energy("typ_1p20V_25C")
    load = LOAD_PF * 1e-12 * hand_energy["vdd"] ** 2
    planted = {"swapped": (fall, rise), "load twice": (rise - load, fall),
               "load never": (rise + load, fall), "load on both": (rise, fall - load),
               "load on falling": (rise + load, fall - load), "doubled": (2 * rise, 2 * fall),
               "halved": (rise / 2, fall / 2)}[fault]
    faults = energy_faults(*planted, hand_energy["energy"])
    print(f"{fault}: rise {planted[0] * 1e15:.3f} fJ fall {planted[1] * 1e15:.3f} fJ: {faults}")
    assert faults, f"{fault} passes: rise {planted[0]:.4g} J, fall {planted[1]:.4g} J"


# Periodic run

def cycle_energy(folder, point, cell, output, load_pf, period, periods=4):
    """VDD energy per cycle of a square wave on A, less static power, in J; and that power in W."""
    vdd = point["vdd"]
    ramp = SLEW_NS * 1e-9 / 0.6
    delay = 0.1e-9
    # Measure whole periods from 50 ps before the second period's first edge.
    start = delay + period - 0.05e-9
    stop = start + (periods - 1) * period
    # Write the square wave point by point, with points at start and stop so that the
    # measured window ends on time steps.
    points = []
    for number in range(periods):
        edge = delay + number * period
        points += [(edge, 0 if number else "{low}"), (edge + ramp, vdd), (edge + period / 2, vdd),
                   (edge + period / 2 + ramp, 0), (edge + period - 0.05e-9, 0)]
    lines = [f"* {cell} periodic supply energy", *models(point), f".include {extracted(cell)}",
             ".param low=0", f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0",
             f"Vpin_A A 0 pwl(0 {{low}} {' '.join(f'{time:.9g} {level}' for time, level in points)})",
             f"Cload {output} 0 {load_pf}p", f"Xcell A {output} VDD VSS {cell}",
             ".control", "set num_threads=1",
             # Take static power from the operating point of each state.
             # Not from the waveform: trapezoidal integration leaves a ripple in i(Vvdd) that
             # alternates sign from step to step and is far larger than the leakage.
             "op", f"let static_low = -{vdd} * i(Vvdd)", "print static_low",
             f"alterparam low={vdd}", "reset", "op", f"let static_high = -{vdd} * i(Vvdd)", "print static_high",
             "alterparam low=0", "reset",
             # Step no longer than period / 1999: period / 2000 has stopped ngspice with "timestep
             # too small" at an edge lying on a whole number of steps.
             f"tran 0.5p {stop + 0.01e-9:.6g} 0 {period / 1999:.6g}",
             f"let supply = -{vdd} * i(Vvdd)",
             f"meas tran average avg supply from={start:.6g} to={stop:.6g}",
             ".endc", ".end", ""]
    text = ngspice.run(folder, "\n".join(lines), [])
    found = print_values(text, ["average", "static_low", "static_high"])
    static = (found["static_low"] + found["static_high"]) / 2
    return (found["average"] - static) * period, static


def liberty_sum(cell, output, load_pf):
    """rise_power + fall_power of A to output at the fastest transition, in J."""
    library = libread.parse(LIBERTY["typ_1p20V_25C"].read_text())
    power = library.one("cell", cell).one("pin", output).one("internal_power")
    return sum(libread.lookup(libread.read_table(power.one(edge)), SLEW_NS, load_pf) * 1e-12
               for edge in ("rise_power", "fall_power"))


# The periodic run and the characteriser's edge runs are the same transient physics on the same
# netlist; they differ in step control, in the static power subtracted, and in each edge starting
# from a held state rather than a DC solution. The four points below agreed to 0.22 % or better
# when written, so 1 % is the tolerance: a C_load x VDD^2 taken twice or never moves the wo_inv_1
# sum at 1 fF by 46 %, a factor of two by 100 %, and the characteriser's former static power from
# the last ripple sample gave 3.98 fJ against 3.85 fJ at 0.3 pF (3.4 %) and 101.4 fJ against
# 17.6 fJ for wo_buf_2 at 0.6 pF. Swapped edges leave the sum alone:
# test_internal_energy_matches_node_capacitance catches them. Each half period lets the output
# settle: a longer period moved no sum by more than 0.2 %.
CYCLES = [
    pytest.param("wo_inv_1", "Y", 0.001, 1e-9, id="wo_inv_1-0.001pF"),
    pytest.param("wo_inv_1", "Y", 0.3, 160e-9, id="wo_inv_1-0.3pF"),
    pytest.param("wo_buf_2", "X", 0.001, 1e-9, id="wo_buf_2-0.001pF"),
    pytest.param("wo_buf_2", "X", 0.6, 80e-9, id="wo_buf_2-0.6pF"),
]


@pytest.mark.parametrize("cell, output, load_pf, period", CYCLES)
def test_cycle_energy_matches_rise_plus_fall(cell, output, load_pf, period, tmp_path):
    point = corner("typ_1p20V_25C")
    cycle, static = cycle_energy(tmp_path / "periodic", point, cell, output, load_pf, period)
    load = load_pf * 1e-12 * point["vdd"] ** 2
    liberty = liberty_sum(cell, output, load_pf)
    print(f"{cell} {load_pf} pF: E_cycle {cycle * 1e15:.4f} fJ (static {static * 1e12:.3f} pW), less "
          f"C_load x VDD^2 {(cycle - load) * 1e15:.4f} fJ; Liberty rise + fall {liberty * 1e15:.4f} fJ")
    assert liberty == pytest.approx(cycle - load, rel=0.01, abs=0), \
        f"rise + fall {liberty * 1e15:.4f} fJ, periodic run {(cycle - load) * 1e15:.4f} fJ"
