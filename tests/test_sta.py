"""Block timing tests"""
import bisect
import os
import re
import shutil
import subprocess
import sys

import pytest

from block_tree import copy_tree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from char import libread  # noqa: E402

SCRIPT = os.path.join(ROOT, "block", "sta.tcl")
NETLIST = os.path.join(ROOT, "block", "wo_block.v")
BUILT = os.path.join(ROOT, "build", "block", "wo_block.odb")
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
CELLS = ("wo_inv_1", "wo_buf_2", "wo_tiehl", "wo_xnor2tg_1", "wo_mux2tg_1", "wo_fa14tg_1",
         "wo_tap", "wo_fill_1")
SUMMARY = re.compile(r"^sta (\S+) worst_max_ns=(\S+) max_from=(\S+) max_to=(\S+) "
                     r"worst_min_ns=(\S+) min_from=(\S+) min_to=(\S+) "
                     r"endpoints=(\d+) unconstrained=(\d+) "
                     r"max_capacitance_violations=(\d+) max_slew_violations=(\d+)$", re.M)
# A capacitance.rpt row: pin, limit, load, slack, state.
CHECK = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$", re.M)
# Our Liberty, or the one make sta is pointed at (sta.tcl reads the same variable).
LIBERTY_DIR = os.path.join(ROOT, os.environ.get("WOVIX_LIBERTY_DIR") or "lib")
# A report line: fanout and cap on a driver's line only, then slew, delay, time, edge, pin.
POINT = re.compile(r"^\s*(?:(\d+)\s+(\S+)\s+)?(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+(\S+)\s+\((\S+)\)$")


def liberty_text(corner=TYPICAL):
    with open(os.path.join(LIBERTY_DIR, f"wovix_{corner}.lib")) as handle:
        return handle.read()


def openroad(env, script, timeout=120):
    assert shutil.which("openroad"), "openroad is not on PATH"
    env = dict(os.environ, WOVIX_LIBERTY_DIR=LIBERTY_DIR) | env
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    return subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", "-threads", "1", script],
                          capture_output=True, text=True, env=env, timeout=timeout)


# Copy the block's ODB from build/block, or route it here when there is none.
@pytest.fixture(scope="module")
def block_run(tmp_path_factory):
    run = tmp_path_factory.mktemp("block")
    if os.path.isfile(BUILT):
        shutil.copy(BUILT, run / "wo_block.odb")
        return run
    tree = copy_tree(tmp_path_factory.mktemp("tree"))
    proc = openroad({"WOVIX_NETLIST": NETLIST, "WOVIX_TOP": "wo_block", "WOVIX_RUN": str(run)},
                    str(tree / "block" / "flow.tcl"), timeout=300)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr
    return run


def sta(block_run, out, corner=TYPICAL, liberty_dir=None, **env):
    env = dict(env, WOVIX_TOP="wo_block", WOVIX_RUN=str(block_run), WOVIX_CORNER=corner,
               WOVIX_STA_RUN=str(out))
    if liberty_dir is not None:
        env["WOVIX_LIBERTY_DIR"] = str(liberty_dir)
    return openroad(env, SCRIPT)


def summary(proc):
    found = SUMMARY.findall(proc.stdout)
    assert len(found) == 1, proc.stdout[-3000:] + proc.stderr
    (corner, worst_max, max_from, max_to, worst_min, min_from, min_to, endpoints, open_ends,
     capacitance, slew) = found[0]
    return dict(corner=corner, worst_max=float(worst_max), max_from=max_from, max_to=max_to,
                worst_min=float(worst_min), min_from=min_from, min_to=min_to,
                endpoints=int(endpoints), unconstrained=int(open_ends),
                max_capacitance_violations=int(capacitance), max_slew_violations=int(slew))


def write_liberty(folder, text, corner=TYPICAL):
    folder.mkdir(exist_ok=True)
    (folder / f"wovix_{corner}.lib").write_text(text)
    return folder


def without_cell(text, cell):
    start = text.index(f"\n  cell ({cell}) {{\n")
    end = text.index("\n  }\n", start) + len("\n  }")
    return text[:start] + text[end:]


def fails(proc, message, summary_printed=False):
    output = proc.stdout + proc.stderr
    assert proc.returncode != 0, output[-3000:]
    assert message in output, output[-3000:]
    assert bool(SUMMARY.search(proc.stdout)) == summary_printed, output[-3000:]


@pytest.fixture(scope="module")
def typical(block_run, tmp_path_factory):
    out = tmp_path_factory.mktemp("sta_typical")
    proc = sta(block_run, out)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr
    return summary(proc), out


@pytest.fixture(scope="module")
def slow(block_run, tmp_path_factory):
    out = tmp_path_factory.mktemp("sta_slow")
    proc = sta(block_run, out, corner=SLOW)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr
    return summary(proc), out


# 9 comparator outputs (eq_bits, key_bits, diff_odd), 8 sum_n and carry_out.
def test_typical_corner(typical):
    result, out = typical
    assert result["corner"] == TYPICAL
    assert result["worst_max"] > result["worst_min"] > 0
    assert result["endpoints"] == 26
    assert result["unconstrained"] == 0
    assert result["max_capacitance_violations"] == 0
    assert result["max_slew_violations"] == 0
    written = (out / "summary.txt").read_text()
    assert written.startswith("# Written by block/sta.tcl")
    assert len(SUMMARY.findall(written)) == 1


def test_slow_corner_is_slower(typical, slow):
    assert slow[0]["corner"] == SLOW
    assert slow[0]["worst_max"] > typical[0]["worst_max"]
    assert slow[0]["worst_min"] > typical[0]["worst_min"]
    assert slow[0]["max_capacitance_violations"] == slow[0]["max_slew_violations"] == 0


def checks(out):
    """capacitance.rpt's max capacitance rows: pin to (limit, load, slack, state)."""
    text = (out / "capacitance.rpt").read_text()
    assert text.startswith("# Written by block/sta.tcl")
    part = text.split("\nmax capacitance\n")[1].split("\nmax slew\n")[0]
    return {pin: (float(limit), float(load), float(slack), state)
            for pin, limit, load, slack, state in CHECK.findall(part)}


def adders():
    with open(NETLIST) as handle:
        return re.findall(r"^\s*wo_fa14tg_1 (\S+) \(", handle.read(), re.M)


def with_max_capacitance(text, cell, pin, value):
    """The Liberty with one pin's max_capacitance set to value, or removed when None."""
    start = text.index(f"\n  cell ({cell}) {{\n")
    first = text.index(f"\n    pin ({pin}) {{\n", start, text.index("\n  }\n", start))
    end = text.index("\n    }\n", first)
    group = text[first:end]
    assert len(re.findall(r"\n      max_capacitance : [^;]+;", group)) == 1
    line = "" if value is None else f"\n      max_capacitance : {value:.7f};"
    group = re.sub(r"\n      max_capacitance : [^;]+;", line, group)
    return text[:first] + group + text[end:]


# Every S and CO has a limit of one restoring input plus the wire allowance, met in the
# routed block at both corners; each is the only load on its net.
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_adder_outputs_within_limit(request, corner):
    result, out = request.getfixturevalue("typical" if corner == TYPICAL else "slow")
    rows = checks(out)
    for adder in adders():
        for pin in ("S", "CO"):
            limit, load, slack, state = rows[f"{adder}/{pin}"]
            assert 0 < load <= limit and state == "MET"
    assert len(adders()) == 8


# S's max_capacitance set 0.002 fF below the largest routed S load must fail, 0.002 fF above
# must pass: OpenSTA's own count passes over violations under 1 fF, so the block counts them.
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
@pytest.mark.parametrize("step", [-2e-6, 2e-6])
def test_s_limit_at_largest_load(request, block_run, tmp_path, corner, step):
    result, out = request.getfixturevalue("typical" if corner == TYPICAL else "slow")
    rows = checks(out)
    loads = {adder: rows[f"{adder}/S"][1] for adder in adders()}
    largest = max(loads, key=loads.get)
    limit = loads[largest] + step
    folder = write_liberty(tmp_path / "lib", with_max_capacitance(
        liberty_text(corner), "wo_fa14tg_1", "S", limit), corner)
    proc = sta(block_run, tmp_path / "out", corner=corner, liberty_dir=folder)
    copy = checks(tmp_path / "out")
    assert copy[f"{largest}/S"][0] == pytest.approx(limit, abs=1e-7)
    if step < 0:
        fails(proc, "max_capacitance violations, see capacitance.rpt", summary_printed=True)
        assert summary(proc)["max_capacitance_violations"] >= 1
        assert copy[f"{largest}/S"][3] == "VIOLATED"
    else:
        assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr
        assert summary(proc)["max_capacitance_violations"] == 0


def test_adder_output_without_limit_fails(block_run, tmp_path):
    text = with_max_capacitance(liberty_text(), "wo_fa14tg_1", "CO", None)
    folder = write_liberty(tmp_path / "lib", text)
    fails(sta(block_run, tmp_path / "out", liberty_dir=folder),
          "/CO (wo_fa14tg_1) has no max_capacitance in")


# No limit anywhere: there is no count to read.
def test_no_limits_fails(block_run, tmp_path):
    text = re.sub(r"\n\s*max_capacitance : [^;]+;", "", liberty_text())
    folder = write_liberty(tmp_path / "lib", text)
    fails(sta(block_run, tmp_path / "out", liberty_dir=folder),
          "printed no max capacitance rows: the count can't be read")


def arrivals(report):
    rows = re.findall(r"^(\S+) \(output\)\s+(\S+)\s+(\S+)\s+(\S+) \((?:MET|VIOLATED)\)$",
                      report, re.M)
    return {name: float(actual) for name, required, actual, slack in rows}


# The worst max and min are the extremes of every endpoint's arrival, which differ.
def test_worst_is_extreme(typical):
    result, out = typical
    latest = arrivals((out / "max_endpoints.rpt").read_text())
    earliest = arrivals((out / "min_endpoints.rpt").read_text())
    assert len(latest) == len(earliest) == result["endpoints"]
    assert len(set(latest.values())) > 1 and len(set(earliest.values())) > 1
    assert result["worst_max"] == pytest.approx(max(latest.values()), abs=1e-4)
    assert latest[result["max_to"]] == max(latest.values())
    assert result["worst_min"] == pytest.approx(min(earliest.values()), abs=1e-4)
    assert earliest[result["min_to"]] == min(earliest.values())


def lookup(table, slew, load):
    """Bilinear in (index_1, index_2, rows), linear past the ends as OpenSTA does."""
    index_1, index_2, rows = table

    def bracket(index, value):
        k = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(index_1, slew)
    j, v = bracket(index_2, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def arc_delay(library, cell, related, output, edge_in, edge_out, slew, load):
    """The slowest table delay of the cell's arcs that give these edges."""
    senses = {"non_unate"} | ({"positive_unate"} if edge_in == edge_out else {"negative_unate"})
    kind = "cell_rise" if edge_out == "^" else "cell_fall"
    pin = library.one("cell", cell).one("pin", output)
    delays = [lookup(libread.read_table(timing.one(kind)), slew, load)
              for timing in pin.find("timing")
              if timing.get("related_pin") == related and timing.get("timing_sense") in senses]
    assert delays, f"no {kind} arc {cell} {related} to {output}"
    return max(delays)


# The reported worst path, summed by hand from the Liberty tables at each stage's
# reported input slew and net load. OpenSTA counts the input's driving cell (wo_buf_2,
# zero input slew) as its delay at the net's load less its delay at no load.
def test_worst_path_matches_tables(typical):
    result, out = typical
    report = (out / "max.rpt").read_text()
    assert f"Startpoint: {result['max_from']} " in report
    assert f"Endpoint: {result['max_to']} " in report
    points = [POINT.match(line) for line in report.split("data arrival time")[0].splitlines()]
    points = [p.groups() for p in points if p]
    library = libread.parse(liberty_text())
    first, last = points[0], points[-1]
    assert first[7] == "in" and last[7] == "out"
    total = (arc_delay(library, "wo_buf_2", "A", "X", first[5], first[5], 0.0, float(first[1]))
             - arc_delay(library, "wo_buf_2", "A", "X", first[5], first[5], 0.0, 0.0))
    stages = points[1:-1]
    assert len(stages) >= 4 and len(stages) % 2 == 0
    for pin_in, pin_out in zip(stages[0::2], stages[1::2]):
        instance, related = pin_in[6].split("/")
        assert pin_out[6].startswith(instance + "/") and pin_in[7] == pin_out[7]
        total += arc_delay(library, pin_in[7], related, pin_out[6].split("/")[1], pin_in[5],
                           pin_out[5], float(pin_in[2]), float(pin_out[1]))
    arrival = float(last[4])
    assert arrival == pytest.approx(result["worst_max"], abs=1e-4)
    print(f"hand sum {total:.4f} ns, reported {arrival:.4f} ns")
    assert total == pytest.approx(arrival, rel=0.05)


def test_missing_liberty_fails(block_run, tmp_path):
    fails(sta(block_run, tmp_path / "out", liberty_dir=tmp_path), "is missing")


def test_missing_odb_fails(block_run, tmp_path):
    proc = openroad({"WOVIX_TOP": "wo_block", "WOVIX_RUN": str(tmp_path), "WOVIX_CORNER": TYPICAL,
                     "WOVIX_STA_RUN": str(tmp_path / "out")}, SCRIPT)
    fails(proc, "wo_block.odb is missing")


def test_truncated_odb_fails(block_run, tmp_path):
    (tmp_path / "wo_block.odb").write_bytes((block_run / "wo_block.odb").read_bytes()[:5000])
    proc = openroad({"WOVIX_TOP": "wo_block", "WOVIX_RUN": str(tmp_path), "WOVIX_CORNER": TYPICAL,
                     "WOVIX_STA_RUN": str(tmp_path / "out")}, SCRIPT)
    fails(proc, "[ERROR ORD-")


@pytest.mark.parametrize("cell", CELLS)
def test_cell_removed_fails(block_run, tmp_path, cell):
    folder = write_liberty(tmp_path / "lib", without_cell(liberty_text(), cell))
    fails(sta(block_run, tmp_path / "out", liberty_dir=folder),
          f"no Liberty cell in {folder / f'wovix_{TYPICAL}.lib'} for {cell}")


@pytest.mark.parametrize("corner", ["typ_1p20V_25C;x", "tpy_1p20V_25C", "typ-1.20V-25C", "nokit"])
def test_garbled_corner_fails(block_run, tmp_path, corner):
    fails(sta(block_run, tmp_path / "out", corner=corner), "is not like typ_1p20V_25C")


def test_truncated_liberty_fails(block_run, tmp_path):
    text = liberty_text()
    folder = write_liberty(tmp_path / "lib", text[:len(text) // 2])
    fails(sta(block_run, tmp_path / "out", liberty_dir=folder), "[ERROR STA-")


# A delay table whose rows are longer than its load axis: OpenSTA warns and reads on.
def test_liberty_warning_fails(block_run, tmp_path):
    text = liberty_text()
    axis = 'index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");'
    start = text.index(axis, text.index("  cell (wo_inv_1) {"))
    text = text[:start] + 'index_2 ("0.001, 0.0234");' + text[start + len(axis):]
    folder = write_liberty(tmp_path / "lib", text)
    fails(sta(block_run, tmp_path / "out", liberty_dir=folder), "[WARNING STA-")


def test_other_corner_library_fails(block_run, tmp_path):
    folder = write_liberty(tmp_path / "lib", liberty_text(SLOW))
    fails(sta(block_run, tmp_path / "out", liberty_dir=folder), "holds no library wovix_typ")


# wo_inv_1 without arcs: the inputs of its 25 instances become endpoints, and they and the
# 10 outputs behind one (diff_odd, sum_n, carry_out) end unconstrained.
def test_unconstrained_endpoint_fails(block_run, tmp_path):
    text = liberty_text()
    start = text.index("  cell (wo_inv_1) {")
    first = text.index("      timing () {", start)
    end = text.index("\n    }\n", first)
    folder = write_liberty(tmp_path / "lib", text[:first] + text[end + 1:])
    proc = sta(block_run, tmp_path / "out", liberty_dir=folder)
    fails(proc, "35 of 51 endpoints are unconstrained", summary_printed=True)
    result = summary(proc)
    assert result["unconstrained"] == 35 and result["endpoints"] == 51


def test_missing_rcx_rules_fails(block_run, tmp_path):
    fails(sta(block_run, tmp_path / "out", FLOW_HOME=str(tmp_path)), "RCX rules")
