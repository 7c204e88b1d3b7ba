#!/usr/bin/env python3
"""Parasitic view bodies"""
import argparse
import re
import sys

# Magic's extresist names the pieces of net N as N.tK and N.nK.
PIECE = re.compile(r"^(.+)\.[tn]\d+$")
# Bulk of each MOS kind, as wo_tap ties it in a row.
BODY_NET = {"pmos": "VDD", "nmos": "VSS"}
# Magic writes capacitance to the substrate against node 0.
SUBSTRATE = "0"

HEAD = [
    "* Post-processed by scripts/pex_view.py: the NWell is tied to VDD and the substrate",
    "* (node 0 and the NMOS bodies) to VSS, as wo_tap ties them in a row.",
    "* Devices carry pre_layout=0: this netlist holds the layout's own parasitics, and the",
    "* kit's default (pre_layout=1) would add its pre-layout estimate on top of them.",
]


class NetlistError(ValueError):
    """The netlist is missing, garbled or breaks the view's rules."""


def base(node):
    match = PIECE.match(node)
    return match.group(1) if match else node


def logical_lines(text, path):
    """Lines with + continuations joined, as (first line number, text)."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number, line.rstrip()))
    return out


def mos_kind(model):
    for kind in BODY_NET:
        if model.endswith(kind):
            return kind
    return None


def parse(text, path):
    """Subcircuits as dicts: name, ports, lines (number, text), devices."""
    circuits, current = [], None
    for number, line in logical_lines(text, path):
        words = line.split()
        if not words or line.startswith("*"):
            if current is not None:
                current["lines"].append((number, line))
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt inside a subcircuit or unnamed")
            current = {"name": words[1], "ports": words[2:], "lines": [], "devices": [],
                       "number": number}
            continue
        if key == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends with no .subckt")
            circuits.append(current)
            current = None
            continue
        if current is None:
            continue
        current["lines"].append((number, line))
        if key[0] in "xm":
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) < 5:
                raise NetlistError(f"{path}:{number}: device {words[0]} has too few nodes")
            kind = mos_kind(nodes[-1])
            if kind:
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                current["devices"].append({"name": words[0], "body": nodes[3], "kind": kind,
                                           "params": params, "number": number})
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current['name']} has no .ends")
    if not circuits:
        raise NetlistError(f"{path}: no .subckt")
    return circuits


def tie_map(circuit, path):
    """Each internal body net, and the substrate, to the rail that ties it."""
    ports = set(circuit["ports"])
    mapping = {}
    for device in circuit["devices"]:
        net = base(device["body"])
        if net in ports:
            continue
        rail = BODY_NET[device["kind"]]
        if rail not in ports:
            raise NetlistError(f"{path}: {circuit['name']} has no port {rail} to tie "
                               f"{device['name']}'s body to")
        if mapping.get(net, rail) != rail:
            raise NetlistError(f"{path}: {circuit['name']}: net {net} is the body of both "
                               f"NMOS and PMOS devices")
        mapping[net] = rail
    if BODY_NET["nmos"] in ports:
        mapping[SUBSTRATE] = BODY_NET["nmos"]
    return mapping


def tie_line(line, mapping):
    """The line with tied nets renamed and pre_layout=0 on MOS devices; None to drop it."""
    words = line.split()
    if not words or line.startswith("*") or words[0][0].lower() not in "xmrc":
        return line
    # Rename nodes only: an element's value or a device's model may read 0 too.
    last = 2 if words[0][0].lower() in "rc" else len([w for w in words if "=" not in w]) - 2
    renamed = [mapping.get(base(w), mapping.get(w, w)) if 1 <= i <= last else w
               for i, w in enumerate(words)]
    # Drop a resistor or capacitor whose two ends are now one net.
    if words[0][0].lower() in "rc" and renamed[1] == renamed[2]:
        return None
    if words[0][0].lower() in "xm":
        nodes = [w for w in renamed[1:] if "=" not in w]
        if mos_kind(nodes[-1]):
            renamed = [w for w in renamed if not w.startswith("pre_layout=")]
            renamed.append("pre_layout=0")
    return " ".join(renamed)


def tie(text, path):
    """The netlist with every body on a port and pre_layout=0 on every MOS device."""
    circuits = parse(text, path)
    out = HEAD[:]
    lines = logical_lines(text, path)
    starts = {c["number"]: c for c in circuits}
    inside = None
    for number, line in lines:
        if number in starts:
            inside = tie_map(starts[number], path)
            out.append(line)
            continue
        if line.split()[:1] and line.split()[0].lower() == ".ends":
            inside = None
        if inside is None:
            out.append(line)
            continue
        new = tie_line(line, inside)
        if new is not None:
            out.append(new)
    return "\n".join(out) + "\n"


def check(text, path):
    """Messages for every MOS body that is no port and every device without pre_layout=0."""
    problems = []
    for circuit in parse(text, path):
        ports = set(circuit["ports"])
        for device in circuit["devices"]:
            where = f"{path}:{device['number']}: {circuit['name']} {device['name']}"
            if device["body"] not in ports:
                problems.append(f"{where}: body on internal node {device['body']}")
            if device["params"].get("pre_layout") != "0":
                problems.append(f"{where}: no pre_layout=0")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="command", required=True)
    one = sub.add_parser("tie")
    one.add_argument("netlist")
    one.add_argument("-o", "--output", required=True)
    many = sub.add_parser("check")
    many.add_argument("netlists", nargs="+")
    a = ap.parse_args(argv)
    problems = []
    for path in ([a.netlist] if a.command == "tie" else a.netlists):
        try:
            with open(path) as f:
                text = f.read()
            if a.command == "tie":
                result = tie(text, path)
                problems += check(result, a.output)
                if not problems:
                    with open(a.output, "w") as f:
                        f.write(result)
            else:
                problems += check(text, path)
        except OSError as e:
            problems.append(f"cannot read {path}: {e.strerror}")
        except NetlistError as e:
            problems.append(str(e))
    for p in problems:
        print(f"pex_view: {p}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
