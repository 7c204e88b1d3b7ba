# Combinational characterisation
import concurrent.futures
import pathlib
import shutil

import numpy as np

from . import expr, measure, ngspice, setup

# Slew thresholds as the kit's Liberty (20-80 %), delay at 50 %.
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
HOLD_S = 10e-12


class CharError(RuntimeError):
    pass


def source_name(pin):
    return f"Vpin_{pin}"


def deck_head(cell, corner, netlist, pins, ramped=None, load_outputs=()):
    """Title, models, supplies, one source per input, the cell, and load capacitors."""
    vdd = corner["vdd"]
    lines = [f"* {cell['name']} at {corner['name']}", *ngspice.model_lines(corner),
             f".include {netlist}",
             f".param vdd={vdd} ramp=10p cl=1f v0=0 v1={vdd} t0={HOLD_S}",
             *(f".param level_{pin}=0" for pin in cell["inputs"]),
             "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    for pin in cell["inputs"]:
        if pin == ramped:
            lines.append(f"{source_name(pin)} {pin} 0 pwl(0 {{v0}} {{t0}} {{v0}} {{t0+ramp}} {{v1}})")
        else:
            lines.append(f"{source_name(pin)} {pin} 0 {{level_{pin}}}")
    lines.append(f"Xcell {' '.join(pins)} {cell['name']}")
    for output in cell["functions"]:
        value = "{cl}" if output in load_outputs else f"{cell['loads_pf'][0] if 'loads_pf' in cell else 0.001}p"
        lines.append(f"Cload_{output} {output} 0 {value}")
    lines += [".control", "set num_threads=1"]
    return lines


def transient(slew_ns, load_pf, settle_ns=0, step_ps=0):
    """(ramp, tstep, tstop, tmax) in seconds for one point.

    settle_ns: the least time after the ramp, for outputs whose last part of the swing is slow.
    step_ps: the longest step, for outputs whose edges are far slower than the rough one below.
    """
    ramp = slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    load = load_pf * 1e-12
    settle = max(0.3e-9 + 80e3 * load, settle_ns * 1e-9)
    # Step no longer than a 40th of a rough output edge: 10 ps, 5 kOhm x load and a tenth of the ramp.
    # The ramp itself needs no steps: its corners are breakpoints and it is straight between them.
    tmax = step_ps * 1e-12 or min((10e-12 + 5e3 * load + 0.1 * ramp) / 40, 20e-12)
    return ramp, tmax, HOLD_S + ramp + settle, tmax


def edge_lines(vdd, slew_ns, load_pf, rising, side, save, settle_ns=0, step_ps=0):
    """Control lines of one transient: the ramp, the load, the side state, and what to save."""
    ramp, tstep, tstop, tmax = transient(slew_ns, load_pf, settle_ns, step_ps)
    return [f"alterparam ramp={ramp:.6g}", f"alterparam cl={load_pf * 1e-12:.6g}",
            f"alterparam v0={0 if rising else vdd}", f"alterparam v1={vdd if rising else 0}",
            *(f"alterparam level_{p}={vdd * b}" for p, b in side.items()),
            "reset", f"tran {tstep:.6g} {tstop:.6g} 0 {tmax:.6g}", f"wrdata {save}"]


def points(cell):
    for i, slew in enumerate(cell["slews_ns"]):
        for j, load in enumerate(cell["loads_pf"]):
            yield i, j, slew, load


def arc_job(cell, corner, netlist, pins, pin, output, side, sense, folder):
    """All points of one arc (pin, side state) and both input edges, in one ngspice process."""
    vdd = corner["vdd"]
    lines = deck_head(cell, corner, netlist, pins, ramped=pin, load_outputs=(output,))
    files = []
    for i, j, slew, load in points(cell):
        for rising in (True, False):
            name = f"p{i}_{j}_{'r' if rising else 'f'}.txt"
            files.append((i, j, rising, name))
            lines += edge_lines(vdd, slew, load, rising, side, f"{name} v({pin}) v({output}) i(Vvdd) i(Vvss)",
                                cell.get("settle_ns", 0), cell.get("step_ps", 0))
    lines += [".endc", ".end", ""]
    ngspice.run(folder, "\n".join(lines), [f[3] for f in files])
    shape = (len(cell["slews_ns"]), len(cell["loads_pf"]))
    result = {edge: {key: np.zeros(shape) for key in ("delay", "transition", "energy")}
              for edge in ("rise", "fall")}
    waves = {(i, j, rising): ngspice.read_columns(pathlib.Path(folder) / name, 4)
             for i, j, rising, name in files}
    # A pass output's load is charged through the cell by an input's driver, not from VDD: the
    # block counts that energy as the net's switching power, so none of it is taken off here.
    passed = output in cell.get("unbuffered", {}).get("outputs", ())
    for (i, j, rising), (time, (vin, vout, ivdd, ivss)) in waves.items():
        load = cell["loads_pf"][j] * 1e-12
        out_rising = rising == (sense == "positive_unate")
        where = f"{cell['name']} {pin}->{output} {expr.condition(side) or 'alone'} point {i},{j}"
        try:
            t_in = measure.last_crossing(time, vin, 0.5 * vdd, rising, f"input {pin}")
            measure.settled(vout, vdd, out_rising, what=f"output {output}")
            t_out, transition = measure.edge(time, vout, vdd, out_rising, SLEW_LOW, SLEW_HIGH,
                                             f"output {output}")
        except measure.MeasureError as error:
            raise CharError(f"{where}: {error}") from None
        # Take the static current after the edge from the other edge's operating point.
        other = waves[(i, j, not rising)][1]
        drawn = vdd * supply_charge(time, -ivdd, t_in, -other[2][0])
        returned = vdd * supply_charge(time, ivss, t_in, other[3][0])
        energy = internal_energy(drawn, returned, 0 if passed else load * vdd * vdd)
        edge = result["rise" if out_rising else "fall"]
        edge["delay"][i, j] = (t_out - t_in) * 1e9
        edge["transition"][i, j] = transition * 1e9
        edge["energy"][i, j] = energy * 1e12
    return result


def supply_charge(time, current, t_switch, after):
    """Charge of one source less its static current before and after the switch.

    The static current before is the run's own operating point; after, the caller's (the other
    edge's operating point), since a large load's tail still flows at the end of the run.
    """
    total = measure.integral(time, current)
    static = current[0] * (t_switch - time[0]) + after * (time[-1] - t_switch)
    return total - static


def internal_energy(drawn, returned, load_energy):
    """Internal energy of one output edge.

    The mean of the energy drawn from VDD and the energy returned to VSS (VDD times the charge
    that flows into it), less half the load's CV^2. Rise and fall then each carry half of the
    cell's own charging and their own short-circuit energy, and add up to a cycle's supply energy
    less the load's CV^2. With this, char/ on sg13g2_inv_1 and sg13g2_buf_2 lies within 10 % of
    the kit's Liberty on each edge; VDD's energy alone, less the load's CV^2 on rise, put all of
    the cell's own charging on the rising edge and left the falling one near zero or negative.
    """
    return 0.5 * (drawn + returned) - 0.5 * load_energy


def leakage_job(cell, corner, netlist, pins, folder):
    """Total static power (VDD and every input source) in each input state, with the outputs."""
    vdd = corner["vdd"]
    lines = deck_head(cell, corner, netlist, pins)
    outputs = list(cell["functions"])
    states = list(expr.states(cell["inputs"]))
    vectors = ["i(Vvdd)"] + [f"i({source_name(p)})" for p in cell["inputs"]] + [f"v({o})" for o in outputs]
    for k, state in enumerate(states):
        lines += [*(f"alterparam level_{p}={vdd * b}" for p, b in state.items()), "reset", "op",
                  f"wrdata s{k}.txt {' '.join(vectors)}"]
    lines += [".endc", ".end", ""]
    ngspice.run(folder, "\n".join(lines), [f"s{k}.txt" for k in range(len(states))])
    found = []
    for k, state in enumerate(states):
        _, values = ngspice.read_columns(pathlib.Path(folder) / f"s{k}.txt", len(vectors))
        values = [float(v[-1]) for v in values]
        power = -vdd * values[0]
        for n, pin in enumerate(cell["inputs"]):
            power += -vdd * state[pin] * values[1 + n]
        levels = {}
        for n, output in enumerate(outputs):
            expected = expr.evaluate(cell["functions"][output][1], state)
            level = values[1 + len(cell["inputs"]) + n]
            if abs(level - expected * vdd) > 0.1 * vdd:
                raise CharError(f"{cell['name']} {expr.condition(state) or 'static'}: {output} at {level:.3g} V, "
                                f"its function gives {expected}")
            levels[output] = expected
        found.append({"state": state, "outputs": levels, "power_pw": power * 1e12})
    return found


def capacitance_job(cell, corner, netlist, pins, common, folder):
    """Charge over swing of each input, in every side state, output at its largest load."""
    vdd = corner["vdd"]
    result = {}
    for pin in cell["inputs"]:
        lines = deck_head(cell, corner, netlist, pins, ramped=pin, load_outputs=tuple(cell["functions"]))
        others = [p for p in cell["inputs"] if p != pin]
        files = []
        for k, side in enumerate(expr.states(others)):
            for rising in (True, False):
                name = f"{pin}_{k}_{'r' if rising else 'f'}.txt"
                files.append((k, rising, name))
                lines += edge_lines(vdd, common["slew_ns"], cell["loads_pf"][-1], rising, side,
                                    f"{name} v({pin}) i({source_name(pin)})")
        lines += [".endc", ".end", ""]
        ngspice.run(pathlib.Path(folder) / pin, "\n".join(lines), [f for _, _, f in files])
        found = {"rise": [], "fall": []}
        waves = {(k, rising): ngspice.read_columns(pathlib.Path(folder) / pin / name, 2)
                 for k, rising, name in files}
        for (k, rising), (time, (vin, current)) in waves.items():
            t_in = measure.last_crossing(time, vin, 0.5 * vdd, rising, f"input {pin}")
            charge = supply_charge(time, -current, t_in, -waves[(k, not rising)][1][1][0])
            farads = (charge if rising else -charge) / vdd
            if farads <= 0:
                raise CharError(f"{cell['name']} {pin}: {'rising' if rising else 'falling'} input took "
                                f"charge {charge:.3g} C, not a capacitance")
            found["rise" if rising else "fall"].append(farads * 1e12)
        result[pin] = {edge: largest(values, f"{cell['name']} {pin} {edge} capacitance")
                       for edge, values in found.items()}
    return result


def largest(values, what):
    """The largest of the side states' figures; none fails."""
    if not values:
        raise CharError(f"{what}: no side state measured")
    return max(values)


def input_power_job(cell, corner, netlist, pins, pin, sides, folder):
    """Energy of pin toggling in each side state that holds every output, in one ngspice process.

    Each input edge's energy is the mean of VDD's drawn and VSS's returned energy, less static
    power, at each of the cell's slews with every output at its smallest load. Nothing is taken
    off for a load, since no output moves; the charge of the pin's own source is in its
    capacitance.
    """
    vdd = corner["vdd"]
    outputs = list(cell["functions"])
    load_pf = cell["loads_pf"][0]
    lines = deck_head(cell, corner, netlist, pins, ramped=pin)
    files = []
    for k, side in enumerate(sides):
        for i, slew in enumerate(cell["slews_ns"]):
            for rising in (True, False):
                name = f"s{k}_{i}_{'r' if rising else 'f'}.txt"
                files.append((k, i, rising, name))
                save = f"{name} v({pin}) {' '.join(f'v({o})' for o in outputs)} i(Vvdd) i(Vvss)"
                lines += edge_lines(vdd, slew, load_pf, rising, side, save,
                                    cell.get("settle_ns", 0), cell.get("step_ps", 0))
    lines += [".endc", ".end", ""]
    ngspice.run(folder, "\n".join(lines), [f[3] for f in files])
    waves = {(k, i, rising): ngspice.read_columns(pathlib.Path(folder) / name, 3 + len(outputs))
             for k, i, rising, name in files}
    found = [{"state": side, "rise": np.zeros(len(cell["slews_ns"])), "fall": np.zeros(len(cell["slews_ns"]))}
             for side in sides]
    for (k, i, rising), (time, (vin, *vouts, ivdd, ivss)) in waves.items():
        side = sides[k]
        where = f"{cell['name']} {pin} {'rising' if rising else 'falling'} {expr.condition(side) or 'alone'} slew {i}"
        try:
            t_in = measure.last_crossing(time, vin, 0.5 * vdd, rising, f"input {pin}")
        except measure.MeasureError as error:
            raise CharError(f"{where}: {error}") from None
        # Hold every output within 10 % of VDD of its level through the run.
        for output, vout in zip(outputs, vouts):
            tree = cell["functions"][output][1]
            level = expr.evaluate(tree, {**side, pin: 0})
            if expr.evaluate(tree, {**side, pin: 1}) != level:
                raise CharError(f"{where}: {output} moves with {pin} in this state")
            held_output(vout, level, vdd, f"{where}: {output}")
        # Take the static current after the edge from the other edge's operating point.
        other = waves[(k, i, not rising)][1]
        drawn = vdd * supply_charge(time, -ivdd, t_in, -other[-2][0])
        returned = vdd * supply_charge(time, ivss, t_in, other[-1][0])
        found[k]["rise" if rising else "fall"][i] = internal_energy(drawn, returned, 0) * 1e12
    return found


def held_output(value, level, vdd, what):
    """Refuse an output that strays more than 10 % of VDD from its held level (0 or 1)."""
    worst = float(np.max(np.abs(np.asarray(value, dtype=float) - level * vdd)))
    if not worst <= 0.1 * vdd:
        raise CharError(f"{what} moves {worst:.4g} V from {level * vdd:g} V, more than 10 % of VDD")


def plan(cell, corner, netlist, common, folder):
    """The jobs of one cell: (key, function, arguments)."""
    pins = setup.ports(netlist, cell["name"])
    jobs = [(("leakage",), leakage_job, (cell, corner, netlist, pins, folder / "leakage"))]
    if cell["inputs"]:
        jobs.append((("capacitance",), capacitance_job,
                     (cell, corner, netlist, pins, common, folder / "capacitance")))
    for output, (_, tree) in cell["functions"].items():
        for pin in cell["inputs"]:
            for side, sense in expr.sensitised(tree, pin, cell["inputs"]):
                label = f"arc_{pin}_{output}_{expr.condition(side).replace('!', 'n').replace('&', '_') or 'alone'}"
                jobs.append((("arc", output, pin, tuple(side.items()), sense), arc_job,
                             (cell, corner, netlist, pins, pin, output, side, sense, folder / label)))
    # Run each pin's hold states in one job.
    trees = [tree for _, tree in cell["functions"].values()]
    for pin in cell["inputs"]:
        sides = expr.held(trees, pin, cell["inputs"])
        if sides:
            jobs.append((("input_power", pin), input_power_job,
                         (cell, corner, netlist, pins, pin, sides, folder / f"power_{pin}")))
    return jobs


def characterise(cells, corners, common, extracted, work, workers, keep=False, library=None):
    """Every job of every cell at every corner, spread over workers.

    Returns the results by corner and cell, and each cell's set-up by corner (an unbuffered
    cell's loads come from its restoring input's capacitance at that corner, measured first).
    library: every cell's set-up by name, where a restoring cell is looked up.
    """
    library = library or {cell["name"]: cell for cell in cells}
    results, setups = {}, {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    try:
        # Measure the restoring inputs first
        first = []
        for corner in corners:
            for name in sorted({c["unbuffered"]["restoring_cell"] for c in cells if "unbuffered" in c}):
                if name not in library:
                    raise CharError(f"restoring cell {name} has no set-up")
                cell = library[name]
                netlist = extracted_netlist(extracted, name)
                folder = pathlib.Path(work) / corner["name"] / name
                pins = setup.ports(netlist, name)
                first.append((corner["name"], name, ("capacitance",), capacitance_job,
                              (cell, corner, netlist, pins, common, folder / "capacitance")))
        run_jobs(pool, first, results, keep)
        jobs = []
        for corner in corners:
            for cell in cells:
                if cell["kind"] != "logic":
                    continue
                if "unbuffered" in cell:
                    entry = cell["unbuffered"]
                    measured = results[corner["name"]][entry["restoring_cell"]][("capacitance",)]
                    pin = measured[entry["restoring_pin"]]
                    cell = setup.corner_cell(cell, max(pin["rise"], pin["fall"]))
                setups.setdefault(corner["name"], {})[cell["name"]] = cell
                netlist = extracted_netlist(extracted, cell["name"])
                folder = pathlib.Path(work) / corner["name"] / cell["name"]
                done = results.get(corner["name"], {}).get(cell["name"], {})
                for key, function, arguments in plan(cell, corner, netlist, common, folder):
                    if key not in done:
                        jobs.append((corner["name"], cell["name"], key, function, arguments))
        run_jobs(pool, jobs, results, keep)
    finally:
        # Drop the jobs not started once one has failed.
        pool.shutdown(wait=True, cancel_futures=True)
    return results, setups


def extracted_netlist(extracted, name):
    netlist = pathlib.Path(extracted) / f"{name}.spice"
    if not netlist.is_file():
        raise CharError(f"no extracted netlist {netlist} (run signoff extract)")
    return netlist.resolve()


def run_jobs(pool, jobs, results, keep):
    """Run jobs on the pool; results by corner, cell and key."""
    running = {pool.submit(function, *arguments): (corner, cell, key, arguments)
               for corner, cell, key, function, arguments in jobs}
    for future in concurrent.futures.as_completed(running):
        corner, cell, key, arguments = running[future]
        results.setdefault(corner, {}).setdefault(cell, {})[key] = future.result()
        if not keep:
            shutil.rmtree(arguments[-1], ignore_errors=True)
