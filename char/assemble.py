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


def state_key(state, names, what):
    """A 0/1 state of exactly the named pins, as a sortable key; anything else fails."""
    if not isinstance(state, dict) or sorted(state) != names or any(v not in (0, 1) for v in state.values()):
        raise CharError(f"{what} {state!r} is not a 0/1 state of {', '.join(names) or 'no input'}")
    return tuple(sorted(state.items()))


def check_sides(pin, output, arcs, expected):
    """Refuse side states that are garbled, repeated, missing or not in the function.

    arcs: list of (side state, sense, result); expected: (side state, sense) pairs from
    expr.sensitised, each side state a dict of the other inputs to 0 or 1.
    """
    where = f"{pin} to {output}"
    names = sorted(expected[0][0]) if expected else []
    seen = set()
    for side, sense, _ in arcs:
        key = (state_key(side, names, f"{where}: side state"), sense)
        if key in seen:
            raise CharError(f"{where}: side state {expr.condition(side) or 'alone'} ({sense}) given twice")
        seen.add(key)
    wanted = {(tuple(sorted(side.items())), sense) for side, sense in expected}
    for side, sense in sorted(wanted - seen):
        raise CharError(f"{where}: no arc for side state {expr.condition(dict(side)) or 'alone'} ({sense})")
    for side, sense in sorted(seen - wanted):
        raise CharError(f"{where}: side state {expr.condition(dict(side)) or 'alone'} ({sense}) "
                        f"is not one in which {pin} moves {output} that way")


def cube(sides):
    """The literals every side state shares, if the states are exactly those the literals allow."""
    shared = {name: bit for name, bit in sides[0].items() if all(s[name] == bit for s in sides)}
    if not shared or len(sides) != 2 ** (len(sides[0]) - len(shared)):
        return None
    return shared


def timing_groups(pin, output, arcs, expected):
    """Liberty timing and internal power groups of one pin to one output.

    arcs: list of (side state dict, sense, result) from the arc jobs; expected: the (side state,
    sense) pairs of the function, which arcs must hold exactly.
    Both senses: one arc per side state with its when, and a non-unate arc with the slowest of
    all (as the kit writes sg13g2_xnor2_1 and the S arc of sg13g2_mux2_1). One sense: an arc
    with the slowest side state, and where the side states are exactly those of some literals
    (A0 of a mux moves X only while !S), one more arc with those literals as its when.
    """
    check_sides(pin, output, arcs, expected)
    senses = {sense for _, sense, _ in arcs}
    groups = []
    if len(senses) > 1:
        for side, sense, result in arcs:
            groups.append({"related_pin": pin, "sense": sense, "when": expr.condition(side),
                           "rise": result["rise"], "fall": result["fall"]})
        sense = "non_unate"
    else:
        sense = senses.pop()
    rise = slowest([r["rise"] for _, _, r in arcs])
    fall = slowest([r["fall"] for _, _, r in arcs])
    shared = cube([side for side, _, _ in arcs]) if sense != "non_unate" else None
    if shared:
        groups.append({"related_pin": pin, "sense": sense, "when": expr.condition(shared),
                       "rise": rise, "fall": fall})
    groups.append({"related_pin": pin, "sense": sense, "when": None, "rise": rise, "fall": fall})
    return groups


def check_leakage(cell, entries):
    """Refuse a leakage list that misses, repeats or garbles a static input state."""
    inputs = sorted(cell["inputs"])
    seen = set()
    for entry in entries:
        state = entry.get("state")
        key = state_key(state, inputs, f"{cell['name']} leakage: state")
        if key in seen:
            raise CharError(f"{cell['name']} leakage: state {expr.condition(state) or 'static'} given twice")
        seen.add(key)
    for state in expr.states(cell["inputs"]):
        if tuple(sorted(state.items())) not in seen:
            raise CharError(f"{cell['name']} leakage: no figure for state {expr.condition(state) or 'static'}")


def check_holds(cell, pin, entries, expected):
    """Refuse an input power list that misses, repeats or garbles a hold state, or adds one.

    entries: list of {"state", "rise", "fall"} from input_power_job; expected: the side states
    from expr.held, in which pin toggles and no output moves.
    """
    where = f"{cell['name']} {pin} input power"
    names = sorted(p for p in cell["inputs"] if p != pin)
    size = len(cell["slews_ns"])
    seen = set()
    for entry in entries:
        state = entry.get("state") if isinstance(entry, dict) else None
        key = state_key(state, names, f"{where}: state")
        if key in seen:
            raise CharError(f"{where}: state {expr.condition(state) or 'alone'} given twice")
        seen.add(key)
        for edge in ("rise", "fall"):
            values = np.asarray(entry.get(edge, []), dtype=float)
            if values.shape != (size,) or not np.all(np.isfinite(values)):
                raise CharError(f"{where}: {edge} of {expr.condition(state) or 'alone'} is not "
                                f"{size} finite values")
    wanted = {tuple(sorted(side.items())) for side in expected}
    for side in sorted(wanted - seen):
        raise CharError(f"{where}: no figure for state {expr.condition(dict(side)) or 'alone'}")
    for side in sorted(seen - wanted):
        raise CharError(f"{where}: state {expr.condition(dict(side)) or 'alone'} moves an output")


def input_power(cell, pin, results):
    """One internal power group per hold state of pin, in the order of expr.held."""
    trees = [tree for _, tree in cell["functions"].values()]
    expected = expr.held(trees, pin, cell["inputs"])
    key = ("input_power", pin)
    if key not in results:
        if expected:
            raise CharError(f"{cell['name']}: no input power result for {pin}")
        return []
    entries = results[key]
    check_holds(cell, pin, entries, expected)
    by_state = {tuple(sorted(e["state"].items())): e for e in entries}
    groups = []
    for side in expected:
        entry = by_state[tuple(sorted(side.items()))]
        groups.append({"when": expr.condition(side) or None,
                       "rise": np.asarray(entry["rise"], dtype=float), "fall": np.asarray(entry["fall"], dtype=float)})
    return groups


def cell_model(cell, area, results):
    """One cell's Liberty content at one corner."""
    model = {"name": cell["name"], "kind": cell["kind"], "area": area, "leakage": [], "pins": []}
    if cell["kind"] != "logic":
        model["cell_leakage"] = 0.0
        return model
    check_leakage(cell, results[("leakage",)])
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
                              "max_transition": cell["slews_ns"][-1],
                              "power": input_power(cell, pin, results)})
    for output, (text, tree) in cell["functions"].items():
        pin_model = {"name": output, "direction": "output", "function": text, "timing": []}
        if cell["inputs"]:
            pin_model["max_capacitance"] = cell["loads_pf"][-1]
            pin_model["min_capacitance"] = cell["loads_pf"][0]
            for pin in cell["inputs"]:
                arcs = []
                expected = expr.sensitised(tree, pin, cell["inputs"])
                for side, sense in expected:
                    key = ("arc", output, pin, tuple(side.items()), sense)
                    if key not in results:
                        raise CharError(f"{cell['name']}: no result for {pin} to {output} "
                                         f"{expr.condition(side) or 'alone'}")
                    arcs.append((side, sense, results[key]))
                if arcs:
                    pin_model["timing"] += timing_groups(pin, output, arcs, expected)
        model["pins"].append(pin_model)
    model["slews_ns"] = cell.get("slews_ns")
    model["loads_pf"] = cell.get("loads_pf")
    return model
