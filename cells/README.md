# Cells: layout notes

Each cell's layout (`NAME.mag`) was placed by hand in um on the template of `doc/template.md`
and written in Magic's 5 nm units; `make props` then wrote the template properties into it.
Coordinates below are in um, x from the cell's left edge, y from its bottom (VSS) edge.
The kit's DRC, abutment and LVS in `signoff run` pass on all eight cells.

## Parasitic view

`build/pex/NAME.spice` is Magic's extraction with R and C, with the wells brought out as the
cell's rails: every PMOS body (the NWell) on VDD and every NMOS body (the substrate, and the
capacitance Magic writes to node 0) on VSS, as wo_tap ties them in a row. The port list is the
schematic's, so you can simulate the view as it is. Magic leaves both wells as internal nodes,
since row cells hold no ties; `scripts/pex_view.py` ties them and adds `pre_layout=0` to every
device, because the kit's model otherwise adds its pre-layout estimate of the wiring on top of
the extracted wiring. `make check-pex` fails on a view with a body on an internal node.

`make study-pex` simulates the view as it is beside `signoff extract`'s netlist (wires as
capacitance only): wo_xnor2tg_1, B to Y with A = 0, tt, 1.2 V, 25 C, 5 fF load, 20 ps edges.
Run on 2026-12-22 at the commit that added it:

| netlist | Y fall (ps) | Y rise (ps) |
|---|---|---|
| `build/pex/wo_xnor2tg_1.spice` (R and C) | 55.8 | 58.3 |
| `build/extracted/wo_xnor2tg_1.spice` (C) | 54.9 | 58.6 |

## wo_inv_1 (3 sites, 1.44 um)

One gate column at x 0.86..0.99. NMOS Activ y 0.69..1.33 (w 0.64), PMOS 1.95..2.99 (w 1.04),
two and three contacts per side. Sources strap to the rails at x 0.59..0.75. A is a poly
contact in the P/N gap, its Metal1 holding a Via1 landing at (0.72, 1.68). Y is one Metal1
strip at x 1.10..1.26 with Via1 landings at (1.20, 0.42), (1.20, 1.68) and (1.20, 2.94). The
first and last sit on tracks 1 and 7, 0.18 um from each rail (M1.b, design review DR-3); the
pad on track 4 (x 1.055..1.345, 0.19 um from A's) is the one the router can use under a power
strap (`doc/template.md`, pins).

## wo_buf_2 (5 sites, 2.40 um)

One diffusion strip with four contact columns and three gate columns:

    NMOS  N1 | A | VSS | N1 | X | N1 | VSS
    PMOS  N1 | A | VDD | N1 | X | N1 | VDD

NMOS Activ y 0.35..0.99 (w 0.64, two contacts), PMOS 2.00..3.04 (w 1.04, three contacts):
wo_inv_1's widths, lowered and raised so the P/N gap holds two lines. The VSS/VDD column
between A and the first N1 gate is 0.41 um wide, not 0.38, so N1's poly contact clears A's
gate by Gat.b. The two output gates join in poly below the NMOS (y 0.15..0.28).
- N1: a strip at x 0.235..0.395 joins both first-stage drains, and a line in the lower gap
  (y 1.15..1.31) reaches the poly contact, offset left of the first output gate.
- A: poly contact on the first gate in the upper gap, under a pad that holds the Via1 landing
  at (0.72, 1.68).
- X: a strip at x 1.285..1.445 and a bar on track 4 with landings at (1.20, 1.68) and
  (1.68, 1.68).

## wo_tiehl (4 sites, 1.92 um)

Two gate columns, each a full NMOS/PMOS pair on one poly line:

    NMOS  NG | NG | VSS | PG | LO
    PMOS  HI | NG | VDD | PG | PG

The first column's NMOS is the diode MND (gate and drain NG), its PMOS is MPH (HI); the second
column's NMOS is MNL (LO), its PMOS the diode MPD (gate and drain PG). NMOS Activ y 0.49..0.99
(w 0.50, one contact), PMOS 2.00..2.78 (w 0.78, two contacts). NG runs up from its drain into
the lower gap to its poly contact (y 1.15..1.31); PG runs down from its drain into the upper gap
to its poly contact (y 1.63..1.79). Pins: HI at (0.24, 2.10) over its drain strip, LO at
(1.20, 0.84). No gate touches a rail or a rail-connected Metal1 shape.

## wo_xnor2tg_1 (8 sites, 3.84 um)

Gate columns, left to right: c1 A (local inverter), c2 B (the A/AB-powered inverter on B),
c3 split (NMOS part AB, PMOS part A: the TG), c4 X (restoring inverter).

    NMOS  VSS | A | AB ....... | B | X ...... | AB | B || Y | X | VSS
    PMOS  VDD | A | AB || A .. | B | X ...... | A  | B || Y | X | VDD

`||` is a break in the Activ. The PMOS must break between AB and A (the PMOS graph has two
parts); the NMOS is one strip up to the output inverter. All devices: NMOS w 0.50, PMOS w 0.78,
L 0.13; NMOS Activ y 0.62..1.12, PMOS 1.965..2.745, one contact row each (y 0.72..0.88 and
2.475..2.635).

The nets cross, and the cell has Metal1 only, so each net has its own channel:
- X: from its NMOS diffusion down to track 1 (y 0.42) and from its PMOS diffusion up to track 7
  (y 2.94), each to a poly contact on c4 below and above the devices; the two halves of X join
  through c4's gate poly.
- AB: one vertical strip (x 0.71..0.87) joining its NMOS and PMOS diffusions, and a line in the
  lower P/N gap (y 1.26..1.42) to the poly contact of c3's NMOS part, which is offset left over
  the X diffusion.
- B: one vertical strip at x 2.46..2.62 and a line in the upper gap (y 1.65..1.81) to c2's
  poly contact; the X slot between c2 and c3 is widened to 0.60 um so the two offset poly
  contacts keep Gat.b.
- A: c3's PMOS part reaches c1 through a poly strap above the devices (y 3.105..3.235, over
  c2's end cap), so it needs no contact of its own; c1's contact and the A diffusion (the
  source of the PMOS powered by A) meet on track 7. The A diffusion's strip (x 1.22..1.38)
  runs down to a landing pad on track 5 (x 1.055..1.345), 0.185 um from the AB strip and from
  the B line.

Pins: A landings at (1.20, 2.10) and on track 7 at x 0.72 and 1.20, B at (2.64, 2.10), Y at
(3.12, 1.68). Ties: none (wo_tap).

## wo_mux2tg_1 (9 sites, 4.32 um)

Six gate columns on one unbroken diffusion strip each, left to right:

    NMOS  SB | S | VSS | A0 | A0B | SB | XB | S  | A1B | A1 | VSS | XB | X
    PMOS  SB | S | VDD | A0 | A0B | S  | XB | SB | A1B | A1 | VDD | XB | X

g1 is the S inverter, g2 the A0 inverter, g3 and g4 the two TGs, g5 the A1 inverter and g6 the
output inverter. The TG columns are split in the P/N gap: g3 is SB on the NMOS and S on the
PMOS, g4 the reverse, so both TGs share the XB diffusion and neither strip breaks. Inverters
and TGs: NMOS Activ y 0.91..1.33 (w 0.42), PMOS 2.085..2.745 (w 0.66), one contact per
diffusion (NMOS y 0.98..1.14, PMOS 2.515..2.675). The output inverter's diffusion steps out
at x 3.42 to NMOS 0.62..1.33 (w 0.71) and PMOS 1.95..3.06 (w 1.11).

Every signal diffusion joins its NMOS and PMOS halves with one vertical Metal1 strip, so the
gap cannot carry a net across a strip; the nets that cross go in poly, under the strips:
- S: the pin's poly contact on g1 in the gap; g1 runs up to a poly lane above the PMOS
  (y 3.13..3.26) to g3's PMOS part, which comes down into the gap and crosses under the XB
  strip (y 1.69..1.82 from g3, down at x 2.105..2.235, y 1.40..1.53 to g4) to g4's NMOS part.
- SB: the d0 strip takes a poly contact below the NMOS (cut y 0.315..0.475); a poly lane
  (y 0.245..0.375) runs under every gate end to g3's NMOS part and on to a second contact under
  g4, whose Metal1 climbs over g4 to a poly contact on g4's PMOS part in the gap (cut y
  1.78..1.94).
- XB: the strip between g3 and g4 rises to a poly contact above the PMOS (cut y 2.885..3.045)
  and a poly lane (y 3.13..3.26) runs over g4 and g5 to g6.

The NMOS band starts at 0.91 so the gates' lower ends clear the bottom contacts by Gat.b
without widening a column; the PMOS band ends at 2.745 so the top lane clears the gates' upper
ends by Gat.b. The lanes sit 0.10 um inside the cell's top and bottom edges.

Width: the XB contact above the PMOS must keep Gat.b (0.18) from both TG columns' upper ends,
so the diffusion between g3 and g4 is 0.66 um, not the 0.38 um of a plain contacted column.
Counted at the kit's minimum spacings everywhere else (the SB Metal1 then fits beside the XB
strip), the strips need 3.85 um, so 8 sites (3.84 um) cannot hold this plan even before the
pins. The S and A0 landings need their own Metal2 tracks between the SB and A0B strips, which
took 0.33 um more; the SB Metal1 over g4 keeps 0.195 um between g4 and the A1B contact; A1's
poly contact sits to the right of g5 to keep Metal1 space from the A1B strip, with the
Activ ending at x 4.16 in 9 sites (4.32 um).

Pins: S at (0.72, 1.68), A0 at (1.20, 2.10), A1 at (3.60, 1.68), X at (4.08, 1.68). Ties: none
(wo_tap).

The rectangles are typed in um in `cells/wo_mux2tg_1/draw.py`, which has Magic paint them and
writes the .mag (so it holds Magic's own tiles), then the template properties. After an edit
you run `python3 cells/wo_mux2tg_1/draw.py`; `tests/test_cell_draw.py` fails while the
committed .mag differs from what it writes.

## wo_fa14tg_1 (11 sites, 5.28 um)

Seven gate columns, left to right: g1 A and g2 B (the XOR/XNOR pass devices), g3 the TG from A
to CO, g4 the TG from CI to CO, g5 the TG from CI to S, g6 the P/PB-powered inverter on CI,
then a break in the Activ and g7, the keepers:

    NMOS  B | A | PB | B | A | PB | CO | P  | CI | PB | S | CI | PB || P  | PB | VSS
    PMOS  B | A | P  | B | A | P  | CO | PB | CI | P  | S | CI | P  || PB | P  | VDD

Each row is one strip up to the break: the nets of the six columns form the path B, P, A, CO,
CI, S, P on the PMOS and the same with PB on the NMOS. g3, g4, g5 and g7 are split in the P/N
gap. Bands:

| devices | NMOS Activ y | PMOS Activ y |
|---|---|---|
| g1, g2 (MNX 0.64 um, MPX 1.00 um), up to x 1.665 | 0.62..1.26 | 2.06..3.06 |
| g3 to g6 (0.42 um, 0.66 um) | 0.84..1.26 | 2.06..2.72 |
| g7 (MNK 0.70 um, MPK 0.90 um), from x 4.355 | 0.56..1.26 | 2.16..3.06 |

P and PB are drawn as a pair. P has a poly lane above the PMOS (y 3.13..3.26) on which the P
gates of g3, g5 and g7 end, PB one below the NMOS (y 0.245..0.375) on which the PB gates end;
both run from g3 to g7. Where the nets swap sides they cross in poly under the Metal1 strips, as
in wo_mux2tg_1: g3's PMOS part steps down under the CO strip to g4's NMOS part (P), and g4's
PMOS part steps down under the CI strip to g5's NMOS part (PB), each on two levels of the gap
(y 1.33..1.46 and 1.64..1.77). The XOR's P and PB diffusions (x 0.83..0.99) reach the lanes by
Metal1 along the top (y 2.885..3.045) and the bottom (y 0.315..0.475), to lane contacts over and
under the CO diffusion. At the chain's end, P's strip joins MNK's drain by a line in the gap
(y 1.30..1.46); MPK's drain (PB) comes down over MPK's gate end to a poly contact on MNK's gate
right of g7 (cut x 4.815..4.975, y 1.47..1.63).

Other nets:
- A: g1's poly contact in the upper gap (cut x 0.565..0.725) and a line (y 1.74..1.90) over g2
  to the A strip; B: g2's contact in the lower gap (cut x 1.045..1.205) and a line
  (y 1.40..1.56) over g1 to the B strip. The two contacts are offset towards each other so each
  keeps M1.b from the other net's strip, which sets g1 and g2 0.80 um apart.
- CI: its strip rises to a line along the top (y 2.885..3.045) over g5 and the S strip, and
  comes down between g6 and P's strip to g6's contact in the gap (cut x 3.575..3.735).

What set the width: at the kit's minimum contacted pitch the chain's six columns and the keeper
island after its 0.21 um break need 4.38 um of Activ. The columns grow by 0.29 um between g1 and
g2, where the A and B contacts sit; by 0.11 um beside g3 and g4, for the poly steps under the CO
and CI strips; and by 0.17 um between g6 and P's contact, for the CI line's way down. That is
5.06 um of Activ (x 0.105..5.165), with 0.115 um to spare in 11 sites (5.28 um), against the
plan's width aim of 14 sites and limit of 17 (design review DR-20).

Lengths of P and PB on each layer, as `python3 cells/wo_fa14tg_1/draw.py --lengths` prints
them from the drawn rectangles of each net: the longer side of each rectangle, less the length
that poly runs over diffusion (the gates); contacts are not counted. Until the deck's WO.TG.4
measures them (step 8), this is the figure:

| net | GatPoly (um) | Metal1 (um) | total (um) |
|---|---|---|---|
| P | 8.345 | 5.805 | 14.150 |
| PB | 8.515 | 5.675 | 14.190 |
| difference | 0.170 | 0.130 | 0.040 (0.3 % of PB) |

Pins: A at (1.68, 2.10), B at (0.24, 2.52), CI at (2.64, 1.68), S at (3.12, 2.10), CO at
(2.16, 2.10). Ties: none (wo_tap). `cells/wo_fa14tg_1/draw.py` writes the .mag as for
wo_mux2tg_1.

## wo_tap (2 sites, 0.96 um)

A substrate tie (P+ Activ, Magic `psubdiff`, x 0.33..0.63, y 0.23..0.92) strapped to VSS, and
an NWell tie (N+ Activ, `nsubdiff`, x 0.33..0.63, y 2.20..2.89) strapped to VDD, each with two
contacts. The substrate tie's pSD is Magic's own (pSD.c1 0.03), 0.30 um inside the cell's
sides, so no neighbour's NFET gate comes within pSD.j. The NWell tie sits in a closed hole of
the template's pSD strip (`doc/template.md`). LEF class CORE WELLTAP; it is also the endcap.

## wo_fill_1 (1 site, 0.48 um)

Rails, NWell and the pSD strip only; LEF class CORE SPACER, for OpenROAD's filler placement.
