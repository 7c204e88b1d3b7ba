#!/usr/bin/env python3
"""Library LEF symmetry check"""
import argparse
import re
import sys

import wovix_template


def macro_symmetry(text, path):
    """(name, class, symmetry) of each MACRO; symmetry is None when it has none."""
    names = re.findall(r"^MACRO (\S+)", text, flags=re.M)
    if not names:
        raise ValueError(f"{path} holds no MACRO")
    found = []
    for name in names:
        block = re.search(r"^MACRO %s\n(.*?)^END %s\s*$" % (re.escape(name), re.escape(name)),
                          text, flags=re.S | re.M)
        if block is None:
            raise ValueError(f"{path}: MACRO {name} has no END {name}")
        # Take the macro's own lines, not those of its PINs and OBS.
        head = block.group(1).split("\n  PIN ", 1)[0].split("\n  OBS", 1)[0]
        cls = re.search(r"^\s*CLASS ([^;]+);", head, flags=re.M)
        if cls is None:
            raise ValueError(f"{path}: MACRO {name} has no CLASS")
        sym = re.search(r"^\s*SYMMETRY ([^;]*);", head, flags=re.M)
        found.append((name, cls.group(1).split(), sym.group(1).split() if sym else None))
    return found


def check(text, path, want):
    """Messages for every CORE MACRO whose SYMMETRY is not want (a list of axes)."""
    problems = []
    for name, cls, sym in macro_symmetry(text, path):
        if cls[0] != "CORE":
            continue
        if sym is None:
            problems.append(f"{path}: MACRO {name} has no SYMMETRY; the template asks for "
                            f"{' '.join(want)}")
        elif sorted(sym) != sorted(want):
            problems.append(f"{path}: MACRO {name} says SYMMETRY {' '.join(sym)}, the template "
                            f"asks for {' '.join(want)}: a cell without X fits no MX row")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("-t", "--template", default=None)
    ap.add_argument("lefs", nargs="+")
    a = ap.parse_args(argv)
    try:
        want = wovix_template.load(a.template)["cells"]["symmetry"].split()
    except wovix_template.TemplateError as e:
        print(f"check_lef: {e}", file=sys.stderr)
        return 1
    problems = []
    for path in a.lefs:
        try:
            with open(path) as f:
                problems += check(f.read(), path, want)
        except OSError as e:
            problems.append(f"cannot read {path}: {e.strerror}")
        except ValueError as e:
            problems.append(str(e))
    for p in problems:
        print(f"check_lef: {p}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
