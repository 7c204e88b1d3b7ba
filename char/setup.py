# Characterisation inputs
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
        if cell["inputs"]:
            for key in ("slews_ns", "loads_pf"):
                values = entry.get(key)
                if not values or len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
                    raise SetupError(f"{path}: {name}: {key} must rise, two values or more")
                cell[key] = [float(v) for v in values]
        result[name] = cell
    return result, {"slew_ns": float(common["slew_ns"]), "load_pf": float(common["load_pf"])}
