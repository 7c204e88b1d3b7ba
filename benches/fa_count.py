#!/usr/bin/env python3
"""Full adder device count"""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import pex_view  # noqa: E402

CELL = "wo_fa14tg_1"
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# An unsigned SPICE number with an optional scale suffix, as Magic writes values and parameters.
NUMBER = re.compile(r"^([0-9]+[.]?[0-9]*|[.][0-9]+)(e[+-]?[0-9]+)?(meg|[tgkmunpfa])?$", re.IGNORECASE)


class CountError(ValueError):
    pass


def require_number(text, where, what):
    if not NUMBER.match(text):
        raise CountError(f"{where}: {what} {text} is not a number")


def multiplier(params, key, where):
    text = params.get(key, "1")
    if not text.isdigit() or int(text) < 1:
        raise CountError(f"{where}: {key}={text} is no whole number of devices")
    return int(text)


def count(path):
    """Transistors of the cell, each device counted m x ng times."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CountError(f"cannot read {path}: {error.strerror}") from None
    try:
        circuits = pex_view.parse(text, path)
    except pex_view.NetlistError as error:
        raise CountError(str(error)) from None
    found = [c for c in circuits if c["name"].lower() == CELL]
    if len(found) != 1:
        raise CountError(f"{path}: {len(found)} .subckt {CELL}, not one")
    total = 0
    for number, line in found[0]["lines"]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        where = f"{path}:{number}: {words[0]}"
        letter = words[0][0].lower()
        # Accept wiring capacitors and resistors without counting them.
        if letter in "cr" and len(words) == 4:
            require_number(words[3], where, "wiring value")
            continue
        if letter not in "xm":
            raise CountError(f"{where}: element of no known wiring or device kind")
        # Require drain, gate, source, body, model, then parameters only.
        if any("=" in w for w in words[1:6]) or any("=" not in w for w in words[6:]):
            raise CountError(f"{where}: device line not of the form X d g s b model k=v ...")
        if words[5].lower() not in MODELS:
            raise CountError(f"{where}: unknown model {words[5]}")
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[6:])}
        for key, value in params.items():
            require_number(value, where, key)
        # Require a drawn width and length above zero.
        for key in ("w", "l"):
            if key not in params:
                raise CountError(f"{where}: no {key}")
            if not re.search(r"[1-9]", NUMBER.match(params[key]).group(1)):
                raise CountError(f"{where}: {key}={params[key]} draws no device")
        # Count parallel devices and gate fingers as the transistors they draw.
        total += multiplier(params, "m", where) * multiplier(params, "ng", where)
    return total


def main(argv):
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    try:
        if len(argv) > 1:
            raise CountError("usage: fa_count.py [NETLIST]")
        if not path:
            raise CountError("no netlist: set SIGNOFF_NETLIST or give a path")
        print(f"devices = {count(path)}")
    except CountError as error:
        print(f"fa_count: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
