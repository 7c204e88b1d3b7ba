# Characteriser command line
import argparse
import os
import pathlib
import sys

from . import assemble, combinational, libread, liberty, measure, ngspice, setup, verilog

ROOT = setup.ROOT
PROGRAM = "python3 -m char"


def liberty_command(options):
    cells, common = setup.cells(options.config)
    names = options.cells or list(cells)
    unknown = [n for n in names if n not in cells]
    if unknown:
        raise setup.SetupError(f"not in char/cells.toml: {', '.join(unknown)}")
    corners = setup.corners()
    unknown = [c for c in options.corner or [] if c not in corners]
    if unknown:
        raise setup.SetupError(f"not a corner of the specification: {', '.join(unknown)}")
    chosen = [corners[c] for c in (options.corner or list(corners))]
    areas = setup.areas(options.lef)
    for name in names:
        if cells[name]["kind"] != "logic":
            netlist = pathlib.Path(options.extracted) / f"{name}.spice"
            if setup.devices(netlist, name):
                raise setup.SetupError(f"{netlist}: kind {cells[name]['kind']} but it holds devices")
        if name not in areas:
            raise setup.SetupError(f"{options.lef}: no MACRO {name}")
    results, setups = combinational.characterise([cells[n] for n in names], chosen, common, options.extracted,
                                                 options.work, options.jobs, options.keep, cells)
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    command = f"`{PROGRAM} liberty` (make liberty)"
    if pathlib.Path(options.config).resolve() != (ROOT / "char/cells.toml") or options.name != "wovix":
        command = f"`{PROGRAM} liberty --config {options.config} --name {options.name}`"
    for corner in chosen:
        models = [assemble.cell_model(setups.get(corner["name"], {}).get(n, cells[n]), areas[n],
                                      results.get(corner["name"], {}).get(n, {}))
                  for n in names]
        name = f"{options.name}_{corner['name']}"
        liberty.write(out / f"{name}.lib", name, corner, models, command)
        print(f"wrote {out / f'{name}.lib'}")


def verilog_command(options):
    cells, common = setup.cells()
    verilog.write(options.out, options.liberty, options.sources, common["slew_ns"], common["load_pf"],
                  f"`{PROGRAM} verilog` (make liberty)")
    print(f"wrote {options.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Wovix characteriser")
    commands = parser.add_subparsers(dest="command", required=True)
    lib = commands.add_parser("liberty", help="characterise cells and write one Liberty per corner")
    lib.add_argument("--cells", nargs="*", help="default: every cell of char/cells.toml")
    lib.add_argument("--corner", action="append", help="default: every corner of the specification")
    lib.add_argument("--config", default=str(ROOT / "char/cells.toml"))
    lib.add_argument("--name", default="wovix", help="library name before the corner's")
    lib.add_argument("--extracted", default="build/extracted")
    lib.add_argument("--lef", default="lef/wovix.lef")
    lib.add_argument("--work", default="build/char")
    lib.add_argument("--out", default="build/lib")
    lib.add_argument("--jobs", type=int, default=os.cpu_count())
    lib.add_argument("--keep", action="store_true", help="keep the run folders")
    lib.set_defaults(run=liberty_command)
    ver = commands.add_parser("verilog", help="Verilog models with specify delays from a Liberty")
    ver.add_argument("--liberty", required=True)
    ver.add_argument("--sources", default="cells/{cell}/{cell}.v")
    ver.add_argument("--out", required=True)
    ver.set_defaults(run=verilog_command)
    options = parser.parse_args(argv)
    try:
        options.run(options)
    except (setup.SetupError, combinational.CharError, ngspice.SpiceError, measure.MeasureError,
            libread.LibertyError, verilog.VerilogError, setup.lef_macros.LefError, OSError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
