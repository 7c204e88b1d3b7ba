# Liberty cells from job results
import numpy as np

from . import expr
from .combinational import CharError


def slowest(states):
    """Per table entry, the side state with the longest delay, and its transition.

    states: list of {"delay", "transition", "energy"} arrays of one output edge.
    Energy takes the largest of the states.
    """
    if not states:
        raise ValueError("no side state to choose from")
    delay = np.stack([s["delay"] for s in states])
    transition = np.stack([s["transition"] for s in states])
    pick = np.argmax(delay, axis=0)
    rows, cols = np.indices(pick.shape)
    return {"delay": delay[pick, rows, cols], "transition": transition[pick, rows, cols],
            "energy": np.max(np.stack([s["energy"] for s in states]), axis=0)}


def timing_groups(pin, arcs):
    """Liberty timing and internal power groups of one pin to one output.

    arcs: list of (side state dict, sense, result) from the arc jobs.
    One sense: one arc with the slowest side state. Both senses: one arc per side state with
    its when, and a non-unate arc with the slowest of all (as the kit writes sg13g2_xnor2_1).
    """
    senses = {sense for _, sense, _ in arcs}
    groups = []
    if len(senses) > 1:
        for side, sense, result in arcs:
            groups.append({"related_pin": pin, "sense": sense, "when": expr.condition(side),
                           "rise": result["rise"], "fall": result["fall"]})
        sense = "non_unate"
    else:
        sense = senses.pop()
    groups.append({"related_pin": pin, "sense": sense, "when": None,
                   "rise": slowest([r["rise"] for _, _, r in arcs]),
                   "fall": slowest([r["fall"] for _, _, r in arcs])})
    return groups


def cell_model(cell, area, results):
    """One cell's Liberty content at one corner."""
    model = {"name": cell["name"], "kind": cell["kind"], "area": area, "leakage": [], "pins": []}
    if cell["kind"] != "logic":
        model["cell_leakage"] = 0.0
        return model
    for entry in results[("leakage",)]:
        values = {**entry["state"], **entry["outputs"]}
        model["leakage"].append({"when": expr.condition(entry["state"]) and expr.condition(values),
                                 "value": entry["power_pw"]})
    model["cell_leakage"] = float(np.mean([e["value"] for e in model["leakage"]]))
    capacitance = results.get(("capacitance",), {})
    for pin in cell["inputs"]:
        rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
        model["pins"].append({"name": pin, "direction": "input", "capacitance": max(rise, fall),
                              "rise_capacitance": rise, "fall_capacitance": fall,
                              "max_transition": cell["slews_ns"][-1]})
    for output, (text, tree) in cell["functions"].items():
        pin_model = {"name": output, "direction": "output", "function": text, "timing": []}
        if cell["inputs"]:
            pin_model["max_capacitance"] = cell["loads_pf"][-1]
            pin_model["min_capacitance"] = cell["loads_pf"][0]
            for pin in cell["inputs"]:
                arcs = []
                for side, sense in expr.sensitised(tree, pin, cell["inputs"]):
                    key = ("arc", output, pin, tuple(side.items()), sense)
                    if key not in results:
                        raise CharError(f"{cell['name']}: no result for {pin} to {output} "
                                         f"{expr.condition(side) or 'alone'}")
                    arcs.append((side, sense, results[key]))
                if arcs:
                    pin_model["timing"] += timing_groups(pin, arcs)
        model["pins"].append(pin_model)
    model["slews_ns"] = cell.get("slews_ns")
    model["loads_pf"] = cell.get("loads_pf")
    return model
