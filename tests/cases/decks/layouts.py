"""Deck test layouts"""
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
LYP = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def kit_layers(path=LYP):
    """Layer name to (layer, datatype), from the kit's layer properties."""
    names = {}
    for entry in ElementTree.parse(path).iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            names[name] = (int(layer), int(datatype))
    return names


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


def write(folder):
    os.makedirs(folder, exist_ok=True)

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
    case = Case(layout, "butted_tie")
    case.box("Activ.drawing", 500, 600, 2130, 1600)
    case.box("pSD.drawing", 900, 500, 2230, 1700)
    case.box("NWell.drawing", 200, 300, 2500, 2000)
    case.box("GatPoly.drawing", 1500, 0, 1630, 1780)
    case.box("GatPoly.drawing", 1400, 0, 1730, 360)
    case.pad(1565, 180, "A")
    case.pad(1880, 1100, "Y")
    case.pad(650, 1100)
    case.box("Metal1.drawing", 530, 980, 770, 4500)
    case.rails(2500, vdd=True)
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
    write(sys.argv[1])
