# Stream cases

Written by hand for `tests/test_stream.py`, which streams each with `block/stream.py` and the
GDS of `wo_inv_1`, `wo_tap` and `wo_fill_1` only (copied from `build/gds/`).
`good.def` is the design `stream_case`: two rows of `WoSite` (N, FS), 2 `wo_tap`, 2 `wo_inv_1`
and 2 `wo_fill_1`, the net `middle` from inverter_0 Y to inverter_1 A (a Metal2 wire with a
Via1 at each end) and two pins, `in` on Metal2 and `out` on Metal3.

What the tests read in the GDS of good.def:

| test | what |
|---|---|
| top cell and instances | one top cell `stream_case`; 2 instances each of wo_inv_1, wo_tap and wo_fill_1 |
| placement | each instance's prBoundary (189/4) where the DEF puts it; the FS row's instances mirrored (`m0`) |
| cells | each placed cell holds exactly the shapes of its own GDS (so Activ 1/0 in wo_inv_1), and no LEF obstruction (8/4) |
| routed net | the Metal2 wire on 10/0 with its extensions; two Via1 cells (8/0, 19/0, 10/0) centred on the wire's ends |
| pin labels | `in` as text on 10/25 and `out` on 30/25, each over its pin shape on 10/2 or 30/2 |

Each other DEF is a copy of good.def with one fault; the stream must exit 1 with one line and
write no GDS:

| case | what differs from good.def | the line says |
|---|---|---|
| (none) | `missing.def` does not exist | `missing.def is missing` |
| garbled.def | inverter_0 is PLACED at `( 960 )` | `cannot read` |
| truncated.def | cut after line 12, no END DESIGN | `has no END DESIGN` |
| no_design.def | no DESIGN line | `has no DESIGN statement` |
| unknown_cell.def | tap_0 is a `wo_nocell`, which no LEF defines | `component tap_0 is of wo_nocell` |
| no_gds.def | fill_1 is a `wo_xnor2tg_1`, whose GDS the test leaves out | `cell wo_xnor2tg_1 has no GDS` |
| unplaced.def | fill_1 is UNPLACED | `6 components but 5 placed instances` |
| empty.def | no components, pins or nets | `the stream has no drawn shapes` |
| unmapped_layer.def | the net `middle` is routed on GatPoly, which the kit's map lacks | `No mapping for layer 'GatPoly'` |

The test of a cell GDS whose top cell is not its name copies wo_tap.gds over wo_fill_1.gds.
