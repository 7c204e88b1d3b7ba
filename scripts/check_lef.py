#!/usr/bin/env python3
"""Library LEF check"""
import argparse
import re
import sys

import lef_macros
import wovix_template

# Widest each cell may be, in sites: the plan's width limits (design review DR-20).
WIDTH_LIMITS = {"wo_mux2tg_1": 10, "wo_fa14tg_1": 17}


def heads(text, path):
    """(name, class, symmetry, block) of each MACRO; symmetry is None when it has none."""
    found = []
    for name, block in lef_macros.macros(text, path):
        # Take the macro's own lines, not those of its PINs and OBS.
        head = block.split("\n  PIN ", 1)[0].split("\n  OBS", 1)[0]
        cls = re.search(r"^\s*CLASS ([^;]+);", head, flags=re.M)
        if cls is None:
            raise ValueError(f"{path}: MACRO {name} has no CLASS")
        sym = re.search(r"^\s*SYMMETRY ([^;]*);", head, flags=re.M)
        found.append((name, cls.group(1).split(), sym.group(1).split() if sym else None, block))
    return found


def signal_pins(body, path, macro):
    """{pin: [Metal1 rects in nm]} of each pin that is not power or ground."""
    pins = {}
    for name, text in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\s*$", body, flags=re.S | re.M):
        if re.search(r"^\s*USE (POWER|GROUND)\s*;", text, flags=re.M):
            continue
        rects, layer = [], None
        for line in text.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer == "Metal1":
                try:
                    rects.append(tuple(round(float(v) * 1000) for v in words[1:5]))
                except ValueError:
                    raise ValueError(f"{path}: MACRO {macro} PIN {name}: cannot read "
                                     f"{line.strip()}") from None
        pins[name] = rects
    return pins


def uncovered(box, rects):
    """Pieces of box that no rect covers."""
    pieces = [box]
    for rx0, ry0, rx1, ry1 in rects:
        left = []
        for x0, y0, x1, y1 in pieces:
            if rx0 >= x1 or rx1 <= x0 or ry0 >= y1 or ry1 <= y0:
                left.append((x0, y0, x1, y1))
                continue
            # Keep the parts beside, below and above the rect.
            if x0 < rx0:
                left.append((x0, y0, rx0, y1))
            if rx1 < x1:
                left.append((rx1, y0, x1, y1))
            cx0, cx1 = max(x0, rx0), min(x1, rx1)
            if y0 < ry0:
                left.append((cx0, y0, cx1, ry0))
            if ry1 < y1:
                left.append((cx0, ry1, cx1, y1))
        pieces = left
    return pieces


def inner_landings(rects, width, t):
    """(x, track) of each Via1 landing the rects hold on a track clear of the rails."""
    via = t["via1_landing"]
    long_side = round((via["cut"] + 2 * via["m1_endcap"]) * 1000)
    short_side = round((via["cut"] + 2 * via["m1_enclosure"]) * 1000)
    pitch = round(t["row"]["m1_pitch"] * 1000)
    found = []
    for x in wovix_template.m2_x(t, width):
        x = round(x * 1000)
        for track in range(2, t["row"]["tracks"] - 1):
            y = track * pitch
            for w, h in ((long_side, short_side), (short_side, long_side)):
                if not uncovered((x - w // 2, y - h // 2, x + w // 2, y + h // 2), rects):
                    found.append((x / 1000, track))
                    break
    return found


def check(text, path, t):
    """Messages for every CORE MACRO that cannot flip or has a pin with no inner landing."""
    want = t["cells"]["symmetry"].split()
    last = t["row"]["tracks"] - 2
    problems = []
    for name, cls, sym, body in heads(text, path):
        if cls[0] != "CORE":
            continue
        if sym is None:
            problems.append(f"{path}: MACRO {name} has no SYMMETRY; the template asks for "
                            f"{' '.join(want)}")
        elif sorted(sym) != sorted(want):
            problems.append(f"{path}: MACRO {name} says SYMMETRY {' '.join(sym)}, the template "
                            f"asks for {' '.join(want)}: a cell without X fits no MX row")
        width, _ = lef_macros.size(name, body, path)
        limit = WIDTH_LIMITS.get(name)
        sites = width / t["site"]["width"]
        if limit is not None and sites > limit + 1e-6:
            problems.append(f"{path}: MACRO {name} is {sites:g} sites wide, past the plan's width "
                            f"limit of {limit} (design review DR-20)")
        for pin, rects in signal_pins(body, path, name).items():
            if not inner_landings(rects, width, t):
                problems.append(f"{path}: MACRO {name} PIN {pin} has no Via1 landing on "
                                f"Metal1 tracks 2 to {last}: a landing next to a rail is "
                                f"blocked wherever the power grid drops a via on the rail")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("-t", "--template", default=None)
    ap.add_argument("lefs", nargs="+")
    a = ap.parse_args(argv)
    try:
        t = wovix_template.load(a.template)
    except wovix_template.TemplateError as e:
        print(f"check_lef: {e}", file=sys.stderr)
        return 1
    problems = []
    for path in a.lefs:
        try:
            with open(path) as f:
                problems += check(f.read(), path, t)
        except OSError as e:
            problems.append(f"cannot read {path}: {e.strerror}")
        except ValueError as e:
            problems.append(str(e))
    for p in problems:
        print(f"check_lef: {p}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
