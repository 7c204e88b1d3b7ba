"""Magic painting of drawn cells"""
import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAGICRC = "{pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def paint_script(cell, width, height, shapes, pins):
    """Magic commands that paint every rectangle (layer, x1, y1, x2, y2, ...) and make the ports."""
    lines = [f"load {cell} -silent", "edit"]
    # Paint layer by layer, so poly over diffusion becomes the devices
    for layer in ("nwell", "ndiff", "pdiff", "poly", "ndc", "pdc", "pc", "m1"):
        for name, x1, y1, x2, y2, *_ in shapes:
            if name == layer:
                lines += [f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um", f"paint {layer}"]
    number = 1
    for name, box, direction in pins:
        lines += ["box %.3fum %.3fum %.3fum %.3fum" % box, f"label {name} center metal1",
                  f"port make {number}", f"port class {direction}", "port use signal"]
        number += 1
    for name, y, use in (("VDD", height, "power"), ("VSS", 0.0, "ground")):
        lines += [f"box 0um {y - 0.135:.3f}um {width:.3f}um {y + 0.135:.3f}um", f"label {name} center metal1",
                  f"port make {number}", "port class bidirectional", f"port use {use}"]
        number += 1
    return lines + [f"save {cell}", "quit -noprompt"]


def draw(cell, width, height, shapes, pins, out):
    """Paint the cell in Magic, then give it the rails' abutment and the template properties."""
    rc = pathlib.Path(MAGICRC.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    if not rc.is_file():
        raise RuntimeError(f"magic wrote no {cell}.mag: no kit start-up file {rc}")
    with tempfile.TemporaryDirectory() as folder:
        script = pathlib.Path(folder) / "paint.tcl"
        script.write_text("\n".join(paint_script(cell, width, height, shapes, pins)) + "\n")
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                              capture_output=True, text=True, timeout=120)
        mag = pathlib.Path(folder) / f"{cell}.mag"
        if proc.returncode != 0 or not mag.is_file() or "\ntech ihp-sg13g2\n" not in mag.read_text():
            raise RuntimeError(f"magic wrote no {cell}.mag:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
        # Mark the rails as abutment ports, as the other cells' are, and clear the time stamp
        lines = []
        for line in mag.read_text().splitlines():
            if line.startswith("timestamp "):
                line = "timestamp 0"
            elif line.startswith("port ") and line.endswith(("power bidirectional", "ground bidirectional")):
                line += " abutment"
            lines.append(line)
        mag.write_text("\n".join(lines) + "\n")
        proc = subprocess.run(["tclsh", str(ROOT / "scripts" / "magic" / "props.tcl"), str(mag)],
                              capture_output=True, text=True, timeout=60)
        if proc.returncode != 0:
            raise RuntimeError(f"props.tcl failed on {cell}.mag: {proc.stderr}")
        # Write the output only once the whole cell is made
        pathlib.Path(out).write_text(mag.read_text())


def main(cell, width, height, rectangles, argv=None, lengths=None):
    """Command line of a cell's draw.py: write the .mag, or with lengths print the net lengths."""
    parser = argparse.ArgumentParser(description=f"{cell} layout")
    parser.add_argument("-o", "--output", default=str(ROOT / "cells" / cell / f"{cell}.mag"))
    if lengths:
        parser.add_argument("--lengths", action="store_true", help="print the matched nets' lengths and stop")
    options = parser.parse_args(argv)
    if lengths and options.lengths:
        lengths()
        return 0
    try:
        draw(cell, width, height, *rectangles(), options.output)
    except (OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1
    return 0
