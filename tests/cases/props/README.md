# Test inputs for scripts/magic/props.tcl

Hand-written Magic layouts that `tests/test_magic_props.py` copies to a temporary directory
before it runs `tclsh scripts/magic/props.tcl` on them. They are not cells of the library
and are not DRC-clean layouts: each holds only what props.tcl reads (NWell, NWell tie,
rails and labels). Units are 5 nm (`magscale 1 2`); the template is
`template/wovix_template.json` (site 0.48 um, row 3.36 um, pSD strip from y 1.64 um,
pSD.d1 0.03, pSD.a 0.31, pSD.b 0.31, pSD.l 0.25 um²).

All 2-site cells have their NWell at x -41..233, y 328..674 (-0.205..1.165 um,
1.64..3.37 um) and Metal1 rails VDD/VSS 0..192 wide.

| File | Content | Expected |
|------|---------|----------|
| `plain2.mag` | 2-site cell, NWell and rails, no properties | passes; FIXED_BBOX 0 0 192 672, one pSD strip |
| `tie2.mag` | 2-site cell with an NWell tie (nsubdiff + nsubdiffcont) at 66..126 x 440..578, and one extra property `wovix_note` | passes; pSD strip with a closed hole pSD.d1 around the tie; `wovix_note` kept |
| `offsite.mag` | NWell for a 1.0 um wide cell (-41..241) | fails: width not a whole number of sites |
| `nonwell.mag` | rails only, no NWell | fails: no nwell |
| `bar_thin.mag` | tie top at y 605, so the pSD bar above the hole is 61 units (0.305 um) | fails: bar under pSD.a |
| `bar_limit.mag` | tie top at y 604, bar 62 units (0.31 um) | passes |
| `hole_small.mag` | tie 68 x 112 units, hole 0.40 x 0.62 um = 0.248 um² | fails: hole under pSD.l |
| `hole_limit.mag` | tie 68 x 113 units, hole 0.40 x 0.625 um = 0.25 um² | passes |
| `tie_edge.mag` | tie at x -10..50, so its hole reaches past the strip's left edge (x -15) | fails: the pSD piece left of the hole is under pSD.a (props.tcl wrote an inverted rectangle here before the side pieces were checked) |
| `tie_side.mag` | tie at x 20..80, so the pSD piece left of the hole is 29 units (0.145 um) wide | fails: the piece is under pSD.a (props.tcl accepted it before the side pieces were checked) |
| `hole_narrow.mag` | tie 0.245 um wide (x 72..121, y 400..598), hole 0.305 um wide | fails: hole under pSD.b (0.31) |
| `hole_width_limit.mag` | tie 0.25 um wide (x 71..121), hole 0.31 um wide | passes |
| `nwell_shifted.mag` | the plain 2-site cell with its NWell moved 0.05 um right (x -31..243) | fails: the NWell does not start at the template's side overhang |
