#!/usr/bin/env python3
"""wo_fa14tg_1 layout"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))
import paint  # noqa: E402

CELL = "wo_fa14tg_1"
WIDTH, HEIGHT = 5.28, 3.36

# Bands in um: the XOR pass devices, the TGs and inverter, the keepers.
XOR_NMOS, XOR_PMOS = (0.62, 1.26), (2.06, 3.06)
TG_NMOS, TG_PMOS = (0.84, 1.26), (2.06, 2.72)
KEEPER_NMOS, KEEPER_PMOS = (0.56, 1.26), (2.16, 3.06)
XOR_END, TG_END, KEEPER_START = 1.665, 4.145, 4.355
ACTIV_LEFT, ACTIV_RIGHT = 0.105, 5.165
BOTTOM_LANE, TOP_LANE = (0.245, 0.375), (3.13, 3.26)
# Poly levels in the P/N gap for the P and PB bridges.
LOW, HIGH = (1.33, 1.46), (1.64, 1.77)
# Gate columns g1..g7 and contact columns, x from and to.
GATES = {1: (0.445, 0.575), 2: (1.245, 1.375), 3: (1.755, 1.885), 4: (2.375, 2.505),
         5: (2.995, 3.125), 6: (3.505, 3.635), 7: (4.695, 4.825)}
CONTACTS = {"B": (0.175, 0.335), "PX": (0.83, 0.99), "A": (1.485, 1.645), "CO": (2.065, 2.225),
            "CI": (2.675, 2.835), "S": (3.235, 3.395), "PE": (3.915, 4.075),
            "KD": (4.425, 4.585), "KS": (4.935, 5.095)}
# Lane contacts, cut x: over and under the CO diffusion, and beside the chain's end.
P_CONTACT, PB_CONTACT, LANE_END = (1.965, 2.125), (1.965, 2.125), (3.965, 4.125)
# Via1 landings of the pins: (x, y, name, direction).
PINS = [(1.68, 2.10, "A", "input"), (0.24, 2.52, "B", "input"), (2.64, 1.68, "CI", "input"),
        (3.12, 2.10, "S", "output"), (2.16, 2.10, "CO", "output")]


def rectangles():
    """(layer, x1, y1, x2, y2, net) in um; net names the P and PB routing only."""
    shapes = []

    def rect(layer, x1, y1, x2, y2, net=None):
        shapes.append((layer, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3), net))

    def gate(column, bottom, top, net=None):
        rect("poly", GATES[column][0], bottom, GATES[column][1], top, net)

    def poly_contact(x1, y1, net=None, m1="x"):
        """A 0.16 um cut at (x1, y1) in its 0.30 um poly pad, Metal1 widened along x or y."""
        rect("poly", x1 - 0.07, y1 - 0.07, x1 + 0.23, y1 + 0.23, net)
        rect("pc", x1, y1, x1 + 0.16, y1 + 0.16)
        if m1 == "x":
            rect("m1", x1 - 0.05, y1, x1 + 0.21, y1 + 0.16, net)
        else:
            rect("m1", x1, y1 - 0.05, x1 + 0.16, y1 + 0.21, net)

    def cut(layer, column, bottom):
        rect(layer, CONTACTS[column][0], bottom, CONTACTS[column][1], bottom + 0.16)

    def strip(column, bottom, top, net=None):
        rect("m1", CONTACTS[column][0], bottom, CONTACTS[column][1], top, net)

    # Draw the well and the diffusion
    rect("nwell", -0.205, 1.64, WIDTH + 0.205, HEIGHT + 0.01)
    rect("ndiff", ACTIV_LEFT, XOR_NMOS[0], XOR_END, XOR_NMOS[1])
    rect("ndiff", XOR_END, TG_NMOS[0], TG_END, TG_NMOS[1])
    rect("ndiff", KEEPER_START, KEEPER_NMOS[0], ACTIV_RIGHT, KEEPER_NMOS[1])
    rect("pdiff", ACTIV_LEFT, XOR_PMOS[0], XOR_END, XOR_PMOS[1])
    rect("pdiff", XOR_END, TG_PMOS[0], TG_END, TG_PMOS[1])
    rect("pdiff", KEEPER_START, KEEPER_PMOS[0], ACTIV_RIGHT, KEEPER_PMOS[1])

    # Draw the XOR gates, A and B, whole
    gate(1, XOR_NMOS[0] - 0.18, XOR_PMOS[1] + 0.18)
    gate(2, XOR_NMOS[0] - 0.18, XOR_PMOS[1] + 0.18)
    # Draw the TG gates, split in the gap: PMOS part on P or PB, NMOS part on the other
    gate(3, BOTTOM_LANE[0], TG_NMOS[1] + 0.18, "PB")
    gate(3, HIGH[0], TOP_LANE[1], "P")
    gate(4, TG_NMOS[0] - 0.18, LOW[1], "P")
    gate(4, HIGH[0], TG_PMOS[1] + 0.18, "PB")
    gate(5, BOTTOM_LANE[0], LOW[1], "PB")
    gate(5, TG_PMOS[0] - 0.18, TOP_LANE[1], "P")
    # Draw the inverter gate on CI, whole
    gate(6, TG_NMOS[0] - 0.18, TG_PMOS[1] + 0.18)
    # Draw the keeper gates: MNK from the PB lane up to its gap contact, MPK down from the P lane
    gate(7, BOTTOM_LANE[0], 1.70, "PB")
    gate(7, KEEPER_PMOS[0] - 0.18, TOP_LANE[1], "P")

    # Bridge g3's PMOS part to g4's NMOS part (P) under the CO strip
    rect("poly", GATES[3][0], HIGH[0], 2.195, HIGH[1], "P")
    rect("poly", 2.065, LOW[0], 2.195, HIGH[1], "P")
    rect("poly", 2.065, LOW[0], GATES[4][1], LOW[1], "P")
    # Bridge g4's PMOS part to g5's NMOS part (PB) under the CI strip
    rect("poly", GATES[4][0], HIGH[0], 2.815, HIGH[1], "PB")
    rect("poly", 2.685, LOW[0], 2.815, HIGH[1], "PB")
    rect("poly", 2.685, LOW[0], GATES[5][1], LOW[1], "PB")

    # Draw the lanes: P above the PMOS, PB below the NMOS
    rect("poly", GATES[3][0], TOP_LANE[0], GATES[7][1], TOP_LANE[1], "P")
    rect("poly", GATES[3][0], BOTTOM_LANE[0], GATES[7][1], BOTTOM_LANE[1], "PB")
    # Place the lane contacts
    poly_contact(P_CONTACT[0], 2.885, "P")
    rect("poly", GATES[3][1], 2.815, P_CONTACT[0] - 0.07, TOP_LANE[0], "P")
    rect("poly", P_CONTACT[0] - 0.07, 3.115, P_CONTACT[0] + 0.23, TOP_LANE[0], "P")
    poly_contact(PB_CONTACT[0], 0.315, "PB")
    rect("poly", GATES[3][1], 0.245, PB_CONTACT[0] - 0.07, 0.545, "PB")
    poly_contact(LANE_END[0], 2.885, "P")
    rect("poly", LANE_END[0] - 0.07, 3.115, LANE_END[0] + 0.23, TOP_LANE[0], "P")
    poly_contact(LANE_END[0], 0.315, "PB")
    # Place the input gate contacts in the gap: A on g1, B on g2, CI on g6, MNK's gate
    poly_contact(0.565, 1.74, m1="x")
    poly_contact(1.045, 1.40, m1="x")
    poly_contact(3.575, 1.56, m1="y")
    poly_contact(4.815, 1.47, "PB", m1="x")

    # Place the diffusion contacts
    cut("ndc", "B", 1.03)
    cut("pdc", "B", 2.13)
    cut("pdc", "B", 2.47)
    cut("ndc", "PX", 0.69)
    cut("pdc", "PX", 2.45)
    cut("pdc", "PX", 2.79)
    cut("ndc", "A", 1.03)
    cut("pdc", "A", 2.13)
    cut("pdc", "A", 2.47)
    for column in ("CO", "CI", "S", "PE"):
        cut("ndc", column, 0.91)
        cut("pdc", column, 2.49)
    for column in ("KD", "KS"):
        cut("ndc", column, 0.63)
        cut("ndc", column, 0.97)
        cut("pdc", column, 2.37)
        cut("pdc", column, 2.71)

    # Draw the rails
    rect("m1", 0, -0.135, WIDTH, 0.135)
    rect("m1", 0, HEIGHT - 0.135, WIDTH, HEIGHT + 0.135)
    # Draw the input and output strips
    strip("B", 0.98, 2.68)
    strip("A", 0.98, 2.68)
    strip("CO", 0.86, 2.70)
    strip("CI", 0.86, 3.045)
    strip("S", 0.86, 2.70)
    # Join B to g2 and A to g1 across the XOR
    rect("m1", CONTACTS["B"][0], 1.40, 1.255, 1.56)
    rect("m1", 0.515, 1.74, CONTACTS["A"][1], 1.90)
    # Carry CI over the sum devices to g6's gap contact
    rect("m1", CONTACTS["CI"][0], 2.885, 3.735, 3.045)
    rect("m1", 3.575, 1.51, 3.735, 3.045)
    # Join the XOR's P and PB diffusions to the lanes
    strip("PX", 2.40, 3.045, "P")
    rect("m1", CONTACTS["PX"][0], 2.885, P_CONTACT[1] + 0.05, 3.045, "P")
    strip("PX", 0.315, 0.90, "PB")
    rect("m1", CONTACTS["PX"][0], 0.315, PB_CONTACT[1] + 0.05, 0.475, "PB")
    # Join the chain's end to the lanes and the keepers' drains
    strip("PE", 1.30, 3.045, "P")
    strip("PE", 0.315, 1.12, "PB")
    rect("m1", CONTACTS["PE"][0], 1.30, CONTACTS["KD"][1], 1.46, "P")
    strip("KD", 0.58, 1.46, "P")
    # Bring MPK's drain over MPK's gate end and down to MNK's gate contact (PB)
    strip("KD", 1.98, 2.92, "PB")
    rect("m1", CONTACTS["KD"][0], 1.98, 4.975, 2.14, "PB")
    rect("m1", 4.815, 1.47, 4.975, 2.14, "PB")
    # Tie the keepers' sources to the rails
    strip("KS", -0.135, 1.18)
    strip("KS", 2.32, HEIGHT)

    # Draw the pins, each a Via1 landing joined to its strip
    pins = []
    for x, y, name, direction in PINS:
        box = (round(x - 0.105, 3), round(y - 0.145, 3), round(x + 0.105, 3), round(y + 0.145, 3))
        rect("m1", *box)
        left, right = CONTACTS[name]
        rect("m1", min(box[0], left), box[1], max(box[2], right), box[3])
        pins.append((name, box, direction))
    return shapes, pins


def lengths(shapes, net):
    """Routed length of a net per layer, in um: the longer side of each of its rectangles,
    less the length that poly runs over diffusion (the devices' gates)."""
    diffusion = [shape[1:5] for shape in shapes if shape[0] in ("ndiff", "pdiff")]
    found = {}
    for layer, x1, y1, x2, y2, name in shapes:
        if name != net:
            continue
        along_x = x2 - x1 >= y2 - y1
        length = x2 - x1 if along_x else y2 - y1
        if layer == "poly":
            for dx1, dy1, dx2, dy2 in diffusion:
                if min(x2, dx2) > max(x1, dx1) and min(y2, dy2) > max(y1, dy1):
                    length -= min(x2, dx2) - max(x1, dx1) if along_x else min(y2, dy2) - max(y1, dy1)
        found[layer] = round(found.get(layer, 0.0) + length, 3)
    return found


def print_lengths():
    shapes, _ = rectangles()
    for net in ("P", "PB"):
        print(net, lengths(shapes, net))


if __name__ == "__main__":
    sys.exit(paint.main(CELL, WIDTH, HEIGHT, rectangles, lengths=print_lengths))
