# Characterisation inputs
import math
import pathlib
import sys
import tomllib

from . import expr

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import lef_macros  # noqa: E402
import pex_view  # noqa: E402

KINDS = ("logic", "tap", "fill")


class SetupError(ValueError):
    pass


def corners(limits=ROOT / "signoff/wovix.limits.toml"):
    """The specification's corners by name: process, vdd, temp."""
    data = tomllib.loads(pathlib.Path(limits).read_text())
    found = {}
    for corner in data.get("corner", []):
        if corner.get("process") not in ("tt", "ss"):
            raise SetupError(f"corner {corner.get('name')}: no MOS section for process {corner.get('process')}")
        found[corner["name"]] = {"name": corner["name"], "process": corner["process"],
                                 "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
    if not found:
        raise SetupError(f"{limits} names no corner")
    return found


def areas(lef=ROOT / "lef/wovix.lef"):
    path = pathlib.Path(lef)
    text = path.read_text()
    result = {}
    for name, block in lef_macros.macros(text, path):
        width, height = lef_macros.size(name, block, path)
        result[name] = round(width * height, 6)
    return result


def subcircuit(netlist, cell):
    """The .subckt of cell in a netlist, read by the parasitic view's reader."""
    path = pathlib.Path(netlist)
    try:
        circuits = pex_view.parse(path.read_text(), path)
    except pex_view.NetlistError as error:
        raise SetupError(str(error)) from None
    for circuit in circuits:
        if circuit["name"].lower() == cell.lower():
            return circuit
    raise SetupError(f"{netlist}: no .subckt {cell}")


def ports(netlist, cell):
    """Port names of the .subckt line, in order."""
    return subcircuit(netlist, cell)["ports"]


def devices(netlist, cell):
    """The MOS devices of the cell."""
    return subcircuit(netlist, cell)["devices"]


def cells(path=ROOT / "char/cells.toml"):
    """Each cell's set-up, checked: kind, functions parsed, inputs, indices."""
    data = tomllib.loads(pathlib.Path(path).read_text())
    common = data.get("common", {})
    if "slew_ns" not in common or "load_pf" not in common:
        raise SetupError(f"{path}: [common] needs slew_ns and load_pf")
    for key in ("slew_ns", "load_pf"):
        if not number(common[key]) or common[key] <= 0:
            raise SetupError(f"{path}: [common] {key} must be a number above 0")
    result = {}
    for name, entry in data.get("cell", {}).items():
        kind = entry.get("kind")
        if kind not in KINDS:
            raise SetupError(f"{path}: {name}: kind must be one of {', '.join(KINDS)}")
        cell = {"name": name, "kind": kind, "like": entry.get("like"), "functions": {}, "inputs": []}
        for output, text in entry.get("functions", {}).items():
            try:
                cell["functions"][output] = (text, expr.parse(text))
            except expr.FunctionError as error:
                raise SetupError(f"{path}: {name}.{output}: {error}") from None
        inputs = set().union(*(expr.names(tree) for _, tree in cell["functions"].values()))
        cell["inputs"] = sorted(inputs)
        pass_outputs = data.get("unbuffered", {}).get(name)
        if pass_outputs is not None:
            cell["unbuffered"] = unbuffered(pass_outputs, cell, f"{path}: unbuffered.{name}")
        if cell["inputs"]:
            keys = ("slews_ns",) if pass_outputs is not None else ("slews_ns", "loads_pf")
            if pass_outputs is not None and "loads_pf" in entry:
                raise SetupError(f"{path}: {name}: an unbuffered cell takes its loads from max_capacitance, "
                                 f"not loads_pf")
            for key in keys:
                cell[key] = rising(entry.get(key), f"{path}: {name}: {key}")
        for key in ("settle_ns", "step_ps"):
            if key in entry:
                value = entry[key]
                if not number(value) or value <= 0:
                    raise SetupError(f"{path}: {name}: {key} must be a number above 0")
                cell[key] = float(value)
        result[name] = cell
    for name in data.get("unbuffered", {}):
        if name not in result:
            raise SetupError(f"{path}: unbuffered.{name} names no [cell.{name}]")
    for name, cell in result.items():
        restoring = cell.get("unbuffered", {}).get("restoring_cell")
        if restoring and (restoring not in result or cell["unbuffered"]["restoring_pin"] not in result[restoring]["inputs"]):
            raise SetupError(f"{path}: unbuffered.{name}: restoring input "
                             f"{restoring}/{cell['unbuffered']['restoring_pin']} is no input of a cell here")
    return result, {"slew_ns": float(common["slew_ns"]), "load_pf": float(common["load_pf"])}


def number(value):
    """A finite int or float, not a bool: TOML reads nan and inf as floats, and nan <= 0 is false."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def rising(values, what):
    """A list of two or more finite numbers, each larger than the one before."""
    if (not isinstance(values, list) or len(values) < 2 or not all(number(v) for v in values)
            or any(b <= a for a, b in zip(values, values[1:]))):
        raise SetupError(f"{what} must rise, two finite numbers or more")
    return [float(v) for v in values]


def unbuffered(entry, cell, what):
    """Pass outputs of a cell: which, the restoring input, the wire and its shares in the tables."""
    outputs = entry.get("outputs")
    if (not isinstance(outputs, list) or not all(isinstance(o, str) for o in outputs)
            or sorted(outputs) != sorted(cell["functions"])):
        raise SetupError(f"{what}: outputs must be the cell's outputs, {', '.join(cell['functions'])}")
    restoring = str(entry.get("restoring_input", ""))
    if restoring.count("/") != 1 or not all(restoring.split("/")):
        raise SetupError(f"{what}: restoring_input must be CELL/PIN")
    wire = entry.get("wire_pf")
    if not number(wire) or wire < 0:
        raise SetupError(f"{what}: wire_pf must be a finite number of 0 or more")
    shares = rising(entry.get("wire_shares"), f"{what}: wire_shares")
    if shares[0] < 0 or shares[-1] != 1:
        raise SetupError(f"{what}: wire_shares must start at 0 or above and end at 1 (max_capacitance)")
    cell_name, pin = restoring.split("/")
    return {"outputs": list(outputs), "restoring_cell": cell_name, "restoring_pin": pin,
            "wire_pf": float(wire), "wire_shares": shares}


def corner_cell(cell, restoring_pf):
    """A cell's set-up at one corner: an unbuffered cell's loads, its restoring input plus wire.

    restoring_pf: the restoring input's capacitance at that corner. The loads run from that input
    alone to max_capacitance, that input plus the whole wire allowance.
    """
    if "unbuffered" not in cell:
        return cell
    if not number(restoring_pf) or restoring_pf <= 0:
        raise SetupError(f"{cell['name']}: restoring input capacitance {restoring_pf!r} is not above 0")
    wire = cell["unbuffered"]["wire_pf"]
    return dict(cell, loads_pf=[round(restoring_pf + share * wire, 9) for share in cell["unbuffered"]["wire_shares"]])
