#!/usr/bin/env python3
"""wo_mux2tg_1 layout"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))
import paint  # noqa: E402

CELL = "wo_mux2tg_1"
WIDTH, HEIGHT = 4.32, 3.36

# Bands in um: inverters and TGs, then the output inverter's wider diffusion from x 3.42.
NMOS = (0.91, 1.33)
PMOS = (2.085, 2.745)
OUTPUT_STEP = 3.42
OUTPUT_NMOS = (0.62, 1.33)
OUTPUT_PMOS = (1.95, 3.06)
ACTIV = (0.105, 4.16)
BOTTOM_LANE = (0.245, 0.375)
TOP_LANE = (3.13, 3.26)
NMOS_CONTACT, PMOS_CONTACT = 0.98, 2.515
# Gate columns g1..g6 and contact columns d0..d6, x from and to.
GATES = {1: (0.445, 0.575), 2: (1.135, 1.265), 3: (1.795, 1.925), 4: (2.585, 2.715),
         5: (3.18, 3.31), 6: (3.69, 3.82)}
CONTACTS = {0: (0.175, 0.335), 1: (0.775, 0.935), 2: (1.525, 1.685), 3: (2.175, 2.335),
            4: (2.91, 3.07), 5: (3.42, 3.58), 6: (3.93, 4.09)}


def rectangles():
    """(layer, x1, y1, x2, y2) in um, and the pin landings."""
    shapes = []

    def rect(layer, x1, y1, x2, y2):
        shapes.append((layer, x1, y1, x2, y2))

    def gate(column, bottom, top):
        rect("poly", GATES[column][0], bottom, GATES[column][1], top)

    def poly_contact(left, bottom):
        rect("poly", left, bottom, left + 0.30, bottom + 0.30)
        cut = (left + 0.07, bottom + 0.07, left + 0.23, bottom + 0.23)
        rect("pc", *cut)
        return cut

    def diffusion_contact(layer, column, bottom):
        rect(layer, CONTACTS[column][0], bottom, CONTACTS[column][1], bottom + 0.16)

    def strip(column, bottom, top):
        rect("m1", CONTACTS[column][0], bottom, CONTACTS[column][1], top)

    def landing(x, y):
        box = (x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        rect("m1", *box)
        return box

    # Draw the well and the diffusion bands
    rect("nwell", -0.205, 1.64, WIDTH + 0.205, HEIGHT + 0.01)
    rect("ndiff", ACTIV[0], NMOS[0], ACTIV[1], NMOS[1])
    rect("ndiff", OUTPUT_STEP, OUTPUT_NMOS[0], ACTIV[1], OUTPUT_NMOS[1])
    rect("pdiff", ACTIV[0], PMOS[0], ACTIV[1], PMOS[1])
    rect("pdiff", OUTPUT_STEP, OUTPUT_PMOS[0], ACTIV[1], OUTPUT_PMOS[1])
    # Draw the gate columns; g3 and g4 split in the gap
    gate(1, 0.725, TOP_LANE[1])
    gate(2, 0.725, 2.925)
    gate(3, BOTTOM_LANE[0], 1.51)
    gate(3, 1.69, TOP_LANE[1])
    gate(4, 0.725, 1.53)
    gate(4, 1.71, 2.925)
    gate(5, 0.725, 2.925)
    gate(6, 0.44, TOP_LANE[1])
    # Join g3's PMOS part to g4's NMOS part under the XB strip (S)
    rect("poly", 1.795, 1.69, 2.235, 1.82)
    rect("poly", 2.105, 1.40, 2.235, 1.82)
    rect("poly", 2.105, 1.40, 2.715, 1.53)
    # Draw the lanes: SB below, S and XB above
    rect("poly", 0.105, BOTTOM_LANE[0], 2.80, BOTTOM_LANE[1])
    rect("poly", GATES[1][0], TOP_LANE[0], GATES[3][1], TOP_LANE[1])
    rect("poly", 2.105, TOP_LANE[0], GATES[6][1], TOP_LANE[1])
    # Place the poly contacts
    poly_contact(0.105, 0.245)
    poly_contact(2.50, 0.245)
    poly_contact(2.50, 1.71)
    poly_contact(2.105, 2.815)
    rect("poly", 2.105, 2.815, 2.405, TOP_LANE[1])
    select_cut = poly_contact(0.445, 1.575)
    a0_cut = poly_contact(1.05, 1.575)
    a1_cut = poly_contact(3.18, 1.575)
    # Place the diffusion contacts; the output has more
    for column in range(6):
        diffusion_contact("ndc", column, NMOS_CONTACT)
        diffusion_contact("pdc", column, PMOS_CONTACT)
    for bottom in (0.69, 1.03):
        diffusion_contact("ndc", 6, bottom)
    for bottom in (2.02, 2.36, 2.70):
        diffusion_contact("pdc", 6, bottom)
    # Draw the rails and the strips
    rect("m1", 0, -0.135, WIDTH, 0.135)
    rect("m1", 0, HEIGHT - 0.135, WIDTH, HEIGHT + 0.135)
    strip(0, 0.315, PMOS_CONTACT + 0.21)
    rect("m1", 0.125, 0.315, 0.385, 0.475)
    strip(1, -0.135, NMOS_CONTACT + 0.21)
    strip(1, PMOS_CONTACT - 0.05, HEIGHT)
    strip(2, NMOS_CONTACT - 0.05, PMOS_CONTACT + 0.21)
    strip(3, NMOS_CONTACT - 0.05, 3.045)
    rect("m1", 2.125, 2.885, 2.385, 3.045)
    strip(4, NMOS_CONTACT - 0.05, PMOS_CONTACT + 0.21)
    strip(5, -0.135, NMOS_CONTACT + 0.21)
    strip(5, PMOS_CONTACT - 0.05, HEIGHT)
    strip(6, 0.64, 2.91)
    # Carry SB over g4 from the bottom contact to the gap contact
    rect("m1", 2.57, 0.315, 2.73, 1.99)
    rect("m1", 2.52, 0.315, 2.78, 0.475)
    # Draw the pins, each holding a Via1 landing
    rect("m1", select_cut[0], select_cut[1] - 0.05, select_cut[2], select_cut[3] + 0.05)
    rect("m1", 0.515, 1.575, 0.865, 1.855)
    select_pin = landing(0.72, 1.68)
    rect("m1", a0_cut[0], a0_cut[1] - 0.05, a0_cut[2], a0_cut[3] + 0.05)
    rect("m1", 1.12, 1.595, 1.28, 2.205)
    a0_pin = landing(1.20, 2.10)
    rect("m1", a1_cut[0], a1_cut[1] - 0.05, a1_cut[2], a1_cut[3] + 0.05)
    rect("m1", 3.25, 1.575, 3.745, 1.785)
    a1_pin = landing(3.60, 1.68)
    x_pin = landing(4.08, 1.68)
    pins = [("A0", a0_pin, "input"), ("A1", a1_pin, "input"), ("S", select_pin, "input"),
            ("X", x_pin, "output")]
    return shapes, pins


if __name__ == "__main__":
    sys.exit(paint.main(CELL, WIDTH, HEIGHT, rectangles))
