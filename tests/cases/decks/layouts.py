"""Deck test layouts"""
import argparse
import os
import re
import xml.etree.ElementTree as ElementTree

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
LYP = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
KIT_CDL = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")
MARKERS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "markers.txt")


def kit_layers(path=LYP):
    """Layer name to (layer, datatype), from the kit's layer properties."""
    names = {}
    for entry in ElementTree.parse(path).iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            names[name] = (int(layer), int(datatype))
    return names


def markers(path=MARKERS):
    """The markers of devices the deck does not model, from markers.txt."""
    return [line.strip() for line in open(path) if line.strip() and not line.startswith("#")]


LAYERS = kit_layers()
# A layer the kit's properties do not name (checked below).
UNNAMED = (255, 255)
assert UNNAMED not in LAYERS.values()


class Case:
    """One test cell, drawn in nm on the kit's layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*(LAYERS[layer] if isinstance(layer, str) else layer))
        self.cell.shapes(index).insert(db.Box(x1, y1, x2, y2))

    def label(self, text, x, y):
        index = self.layout.layer(*LAYERS["Metal1.text"])
        self.cell.shapes(index).insert(db.Text(text, x, y))

    def pad(self, x, y, text=None):
        """A contact at (x, y) under a Metal1 pad, labelled if text is given."""
        self.box("Cont.drawing", x - 80, y - 80, x + 80, y + 80)
        self.box("Metal1.drawing", x - 120, y - 120, x + 120, y + 120)
        if text:
            self.label(text, x, y)

    def tie(self, x, y, kind):
        """A 0.48 um tie at (x, y): "p" a substrate tie, "n" an NWell tie in its own NWell."""
        self.box("Activ.drawing", x - 240, y - 240, x + 240, y + 240)
        if kind == "p":
            self.box("pSD.drawing", x - 340, y - 340, x + 340, y + 340)
        else:
            self.box("NWell.drawing", x - 550, y - 550, x + 550, y + 550)
        self.pad(x, y)

    def diode(self, x, kind, size=780):
        """An antenna diode of size x size nm from (x, 600): "n" dantenna, "p" dpantenna in NWell."""
        self.box("Activ.drawing", x, 600, x + size, 600 + size)
        self.box("Recog.diode", x - 100, 500, x + size + 100, 700 + size)
        if kind == "p":
            self.box("pSD.drawing", x - 100, 500, x + size + 100, 700 + size)
            self.box("NWell.drawing", x - 400, 300, x + size + 1800, 900 + size)
        self.pad(x + size // 2, 600 + size // 2, "A")

    def rails(self, right, vdd=True, vss=True):
        if vss:
            self.box("Metal1.drawing", 0, -500, right, -200)
            self.label("VSS", 200, -350)
        if vdd:
            self.box("Metal1.drawing", 0, 4200, right, 4500)
            self.label("VDD", 200, 4350)

    def mos(self, x, width, length=130, kind="n", thick=False, psd=None, nwell=None, names=None):
        """A device with its channel at x .. x + length and its Activ 600 .. 600 + width."""
        psd = (kind == "p") if psd is None else psd
        nwell = (kind == "p") if nwell is None else nwell
        source, gate, drain = names or ("S", "G", "D")
        top = 600 + width
        self.box("Activ.drawing", x - 500, 600, x + length + 500, top)
        self.box("GatPoly.drawing", x, 0, x + length, top + 180)
        self.box("GatPoly.drawing", x - 100, 0, x + length + 100, 360)
        self.pad(x + length // 2, 180, gate)
        self.pad(x - 250, 600 + width // 2, source)
        self.pad(x + length + 250, 600 + width // 2, drain)
        # Strap a supply pad to its rail, so that one label names one net
        for name, pad_x in ((source, x - 250), (drain, x + length + 250)):
            if name == "VSS":
                self.box("Metal1.drawing", pad_x - 120, -500, pad_x + 120, 600 + width // 2)
            elif name == "VDD":
                self.box("Metal1.drawing", pad_x - 120, 600 + width // 2, pad_x + 120, 4500)
        if psd:
            self.box("pSD.drawing", x - 600, 500, x + length + 600, top + 100)
        if nwell:
            self.box("NWell.drawing", x - 900, 450, x + length + 900, top + 400)
        if thick:
            self.box("ThickGateOx.drawing", x - 700, 450, x + length + 700, top + 300)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def inverter_pair(layout, name, width):
    """One NMOS of the given width, its body left untied (joined to VSS)."""
    case = Case(layout, name)
    case.mos(1000, width, names=("VSS", "A", "Y"))
    case.rails(2500)
    return case


def swap_labels(source, out, first, second):
    """A copy of a GDS with the texts of two labels exchanged."""
    layout = db.Layout()
    layout.read(source)
    swapped = 0
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text_string in (first, second):
                    shape.text_string = second if shape.text_string == first else first
                    swapped += 1
    assert swapped >= 2, f"{source}: labels {first} and {second} not found"
    layout.write(out)


# Kit cells whose nets of an input and the output are exchanged
PIN_SWAPS = [("sg13g2_nor2_1", "A", "Y"), ("sg13g2_inv_8", "A", "Y"), ("sg13g2_buf_16", "A", "X"),
             ("sg13g2_and3_1", "A", "X"), ("sg13g2_ebufn_8", "A", "Z"), ("sg13g2_nor3_2", "A", "Y")]


def swap_pins(out, swaps=PIN_SWAPS, source=KIT_CDL):
    """Subcircuits of the kit's CDL, each with the nets of two pins exchanged."""
    text = open(source).read()
    with open(out, "w") as handle:
        handle.write(f"* Subcircuits of {source}, each with the nets of two pins exchanged\n")
        for cell, first, second in swaps:
            match = re.search(rf"^\.SUBCKT {re.escape(cell)} .*?^\.ENDS", text, re.M | re.S | re.I)
            assert match, f"{source}: no .SUBCKT {cell}"
            names = {first: second, second: first}
            lines = [" ".join(names.get(word, word) for word in line.split())
                     for line in match.group(0).splitlines() if not line.startswith("*")]
            handle.write(f"* {cell}: {first} and {second} exchanged\n" + "\n".join(lines) + "\n")


def butted_tie(layout, name, salblock=False):
    """A PMOS whose source has no contact and abuts an NWell tie on VDD at x = 900 nm."""
    case = Case(layout, name)
    case.box("Activ.drawing", 500, 600, 2130, 1600)
    case.box("pSD.drawing", 900, 500, 2230, 1700)
    case.box("NWell.drawing", 200, 300, 2500, 2000)
    case.box("GatPoly.drawing", 1500, 0, 1630, 1780)
    case.box("GatPoly.drawing", 1400, 0, 1730, 360)
    case.pad(1565, 180, "A")
    case.pad(1880, 1100, "Y")
    case.pad(650, 1100)
    case.box("Metal1.drawing", 530, 980, 770, 4500)
    if salblock:
        case.box("SalBlock.drawing", 850, 500, 950, 1700)
    case.rails(2500, vdd=True)
    return case


def write(folder):
    os.makedirs(folder, exist_ok=True)

    # Pins: kit cells with the nets of an input and the output exchanged
    swap_pins(os.path.join(folder, "pins_swapped.cdl"))

    # Compare: one NMOS drawn 0.13, 0.131 and 0.14 um long; one drawn 0.64 um for w=0.32u m=2
    layout = new_layout()
    for length in (130, 131, 140):
        case = Case(layout, f"nmos_l{length}")
        case.mos(1000, 640, length=length, names=("VSS", "A", "Y"))
        case.rails(2500)
    inverter_pair(layout, "nmos_m2", 640)
    layout.write(os.path.join(folder, "lengths.gds"))

    # A label split over two nets: a second VSS on a Metal1 island
    layout = new_layout()
    case = inverter_pair(layout, "split_label", 640)
    case.box("Metal1.drawing", 1800, 2000, 2200, 2400)
    case.label("VSS", 2000, 2200)
    layout.write(os.path.join(folder, "labels.gds"))

    # Antenna diodes, 0.78 x 0.78 um, each with a tie of its well
    layout = new_layout()
    for name in ("exact", "area_past", "area_inside", "perimeter_past", "perimeter_inside", "m2"):
        case = Case(layout, f"dantenna_{name}")
        case.diode(1000, "n")
        case.tie(3000, 990, "p")
        case.box("Metal1.drawing", 2880, -500, 3120, 990)
        case.rails(4000)
    for name in ("exact", "area_past", "perimeter_past", "m2"):
        case = Case(layout, f"dpantenna_{name}")
        case.diode(1000, "p")
        case.tie(2900, 990, "n")
        case.box("Metal1.drawing", 2780, 990, 3020, 4500)
        case.rails(4000)
    layout.write(os.path.join(folder, "diodes.gds"))

    # Markers: an NMOS and a PMOS gate under each marker of the deck's list
    layout = new_layout()
    for marker in markers():
        for kind, width in (("n", 640), ("p", 1000)):
            case = Case(layout, f"marked_{kind}_{marker.replace('.', '_')}")
            case.mos(1000, width, kind=kind, names=("S", "G", "D"))
            case.box(marker, 900, 500, 1230, 700 + width)
            case.rails(2500)
    layout.write(os.path.join(folder, "markers.gds"))

    # Butted tie under SalBlock: the PMOS source is left on its own
    layout = new_layout()
    butted_tie(layout, "butted_salblock", salblock=True)
    layout.write(os.path.join(folder, "butted_salblock.gds"))

    # Bulk of both kinds: a substrate tie and an NWell tie joined by unlabelled Metal1
    layout = new_layout()
    case = Case(layout, "bulk_both")
    case.mos(1000, 640, names=("VSS", "A", "Y"))
    case.mos(3000, 1000, kind="p", names=("VDD", "B", "Z"))
    case.tie(4400, 1200, "n")
    case.tie(6000, 1200, "p")
    case.box("Metal1.drawing", 4280, 1080, 6120, 1320)
    case.rails(7000)
    layout.write(os.path.join(folder, "bulk_both.gds"))

    # A cell that cannot be judged and has a finding: no VSS label, a gate in NWell with no pSD
    layout = new_layout()
    case = Case(layout, "no_vss_gate")
    case.mos(1000, 640, names=("GND", "A", "Y"))
    case.mos(3000, 1000, kind="p", psd=False, names=("VDD", "B", "Y"))
    case.rails(4500, vss=False)
    layout.write(os.path.join(folder, "no_vss_gate.gds"))

    # Join markers: one untied NMOS and PMOS
    layout = new_layout()
    case = Case(layout, "joined")
    case.mos(1000, 640, names=("VSS", "A", "Y"))
    case.mos(3000, 1000, kind="p", names=("VDD", "A", "Y"))
    case.rails(4500)
    layout.write(os.path.join(folder, "joined.gds"))

    # Compare: one NMOS drawn 0.640, 0.641 and 0.645 um wide
    layout = new_layout()
    for width in (640, 641, 645):
        inverter_pair(layout, f"nmos_{width}", width)
    layout.write(os.path.join(folder, "widths.gds"))

    # Thick oxide: an hv NMOS and an hv PMOS
    layout = new_layout()
    case = Case(layout, "thick_oxide")
    case.mos(1000, 640, thick=True, names=("VSS", "A", "Y"))
    case.mos(3000, 1000, kind="p", thick=True, names=("VDD", "B", "Z"))
    case.rails(4500)
    layout.write(os.path.join(folder, "thick_oxide.gds"))

    # Unclassified gates: GatPoly over Activ in NWell with no pSD
    layout = new_layout()
    for count in (1, 2):
        case = Case(layout, f"gates_{count}")
        case.mos(1000, 640, names=("VSS", "A", "Y"))
        for index in range(count):
            case.mos(3000 + 2500 * index, 1000, kind="p", psd=False, names=("VDD", f"B{index}", "Y"))
        case.rails(3000 + 2500 * count)
    layout.write(os.path.join(folder, "gates.gds"))

    # Shapes of no device: pSD Activ in NWell, GatPoly over no Activ
    layout = new_layout()
    case = Case(layout, "activ_alone")
    case.mos(1000, 640, names=("VSS", "A", "Y"))
    case.box("Activ.drawing", 3000, 2000, 3600, 2600)
    case.box("pSD.drawing", 2900, 1900, 3700, 2700)
    case.box("NWell.drawing", 2700, 1700, 3900, 2900)
    case.rails(4000)
    case = Case(layout, "poly_alone")
    case.mos(1000, 640, names=("VSS", "A", "Y"))
    case.box("GatPoly.drawing", 3000, 1000, 3130, 2600)
    case.rails(4000)
    layout.write(os.path.join(folder, "alone.gds"))

    # Gates of no known device: pSD outside NWell, and under a poly resistor marker
    layout = new_layout()
    case = Case(layout, "psd_gate")
    case.mos(1000, 640, psd=True, names=("VSS", "A", "Y"))
    case.rails(2500)
    case = Case(layout, "marked_gate")
    case.mos(1000, 640, names=("VSS", "A", "Y"))
    case.box("RES.drawing", 900, 500, 1230, 1340)
    case.rails(2500)
    layout.write(os.path.join(folder, "marked.gds"))

    # Butted tie: the PMOS source reaches VDD only through the tie it abuts
    layout = new_layout()
    butted_tie(layout, "butted_tie")
    layout.write(os.path.join(folder, "butted_tie.gds"))

    # No supply to join to: an untied NMOS in a cell with no VSS label
    layout = new_layout()
    case = Case(layout, "no_vss")
    case.mos(1000, 640, names=("GND", "A", "Y"))
    case.rails(2500, vss=False)
    inverter_pair(layout, "clean", 640)
    layout.write(os.path.join(folder, "no_vss.gds"))

    # An empty cell beside a clean one
    layout = new_layout()
    layout.create_cell("empty_cell")
    inverter_pair(layout, "clean", 640)
    layout.write(os.path.join(folder, "empty.gds"))

    # A layer the kit does not name
    layout = new_layout()
    case = inverter_pair(layout, "unnamed_layer", 640)
    case.box(UNNAMED, 0, 0, 500, 500)
    layout.write(os.path.join(folder, "unnamed_layer.gds"))

    # Write each case cell alone too, as the decks bench reads one GDS a cell
    os.makedirs(os.path.join(folder, "cells"), exist_ok=True)
    for name in ("gates", "widths"):
        source = db.Layout()
        source.read(os.path.join(folder, f"{name}.gds"))
        for cell in source.top_cells():
            single = db.Layout()
            single.read(os.path.join(folder, f"{name}.gds"))
            for other in list(single.top_cells()):
                if other.name != cell.name:
                    other.delete()
            single.write(os.path.join(folder, "cells", f"{cell.name}.gds"))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="where to write the cases")
    parser.add_argument("--swap-labels", nargs=4, metavar=("GDS", "OUT", "FIRST", "SECOND"),
                        help="write only a copy of GDS with two labels exchanged")
    args = parser.parse_args()
    if args.swap_labels:
        source, out, first, second = args.swap_labels
        swap_labels(source, os.path.join(args.folder, out), first, second)
    else:
        write(args.folder)
