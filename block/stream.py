"""Routed block to GDS"""
import argparse
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import def_layout  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
TECH_LEF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
LAYER_MAP = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.map")
LEFS = [os.path.join(ROOT, "lef", "wovix_site.lef"), os.path.join(ROOT, "lef", "wovix.lef")]
GDS_DIR = os.path.join(ROOT, "build", "gds")
# The die area's layer (the map's DIEAREA), left out of the count of drawn shapes.
DIE_AREA = db.LayerInfo(189, 4)


class StreamError(Exception):
    """A stream input or output that cannot be used."""


def need_file(path, what):
    """Fail on a missing input."""
    if not os.path.isfile(path):
        raise StreamError(f"{what} {path} is missing")


def read_text(path):
    """The whole text of a file."""
    with open(path, errors="replace") as f:
        return f.read()


def check_def(path, macros):
    """The DESIGN name and the component count of a DEF whose cells are all LEF macros."""
    text = read_text(path)
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, flags=re.M)
    if design is None:
        raise StreamError(f"{path} has no DESIGN statement")
    if not re.search(r"^\s*END\s+DESIGN\s*$", text, flags=re.M):
        raise StreamError(f"{path} has no END DESIGN (truncated?)")
    # Check the components' cells
    # KLayout makes a dummy macro of an unknown cell and only warns.
    section = re.search(r"^\s*COMPONENTS\b.*?^\s*END\s+COMPONENTS", text, flags=re.M | re.S)
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(0) if section else "",
                            flags=re.M)
    for component, cell in components:
        if cell not in macros:
            raise StreamError(f"{path}: component {component} is of {cell}, "
                              f"which no LEF defines")
    return design.group(1), len(components)


def lef_macros(lefs):
    """Names of the MACROs of the LEFs."""
    return {name for lef in lefs
            for name in re.findall(r"^\s*MACRO\s+(\S+)", read_text(lef), flags=re.M)}


def drawn_shapes(layout, top):
    """Shapes other than texts and the die area in the whole tree."""
    count = 0
    for index in layout.layer_indexes():
        if layout.get_info(index).is_equivalent(DIE_AREA):
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SAll & ~db.Shapes.STexts
        count += sum(1 for _ in shapes.each())
    return count


def stream(def_path, out, lefs, layer_map, gds_dir):
    """Write the routed DEF with its cells' GDS to out; return (top, instances, cells)."""
    need_file(def_path, "DEF")
    need_file(layer_map, "layer map")
    for lef in lefs:
        need_file(lef, "LEF")
    name, components = check_def(def_path, lef_macros(lefs))
    try:
        layout, macros, warnings = def_layout.read(def_path, lefs, gds_dir, layer_map)
    except def_layout.DefLayoutError as e:
        raise StreamError(str(e))
    dropped = [line for line in warnings if "No mapping for layer" in line]
    if dropped:
        raise StreamError(f"{def_path}: {dropped[0].removeprefix('Warning: ')}")
    for line in warnings:
        print(line, file=sys.stderr)

    # Find the top cell
    tops = [c.name for c in layout.top_cells()]
    if tops != [name]:
        raise StreamError(f"{def_path}: top cell(s) {', '.join(tops) or 'none'}, "
                          f"not DESIGN {name}")
    top = layout.cell(name)

    # Check the result
    if drawn_shapes(layout, top) == 0:
        raise StreamError(f"{def_path}: the stream has no drawn shapes")
    instances = sum(1 for i in top.each_inst() if i.cell.name in macros)
    # KLayout leaves out an unplaced component and only warns.
    if instances != components:
        raise StreamError(f"{def_path}: {components} components but {instances} placed "
                          f"instances")

    # Write the GDS
    try:
        layout.write(out)
    except RuntimeError as e:
        raise StreamError(f"cannot write {out}: {def_layout.one_line(e)}")
    return name, instances, macros


def main():
    parser = argparse.ArgumentParser(description="Stream a routed DEF to GDS with the "
                                     "cells' own GDS.")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF")
    parser.add_argument("--out", required=True, help="GDS to write")
    parser.add_argument("--tech-lef", default=TECH_LEF, help="technology LEF")
    parser.add_argument("--lef", nargs="+", default=LEFS, help="site and cell LEFs")
    parser.add_argument("--map", default=LAYER_MAP, help="the kit's KLayout layer map")
    parser.add_argument("--gds-dir", default=GDS_DIR, help="folder of NAME.gds")
    args = parser.parse_args()

    # Remove a stale output
    if os.path.exists(args.out):
        os.remove(args.out)
    try:
        name, instances, cells = stream(args.def_path, args.out, [args.tech_lef] + args.lef,
                                        args.map, args.gds_dir)
    except StreamError as e:
        print(f"stream: {e}", file=sys.stderr)
        return 1
    print(f"stream: {args.out}: top {name}, {instances} instances of {', '.join(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
