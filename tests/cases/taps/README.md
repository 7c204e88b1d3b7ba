# Tap distance cases

Written by hand for `tests/test_tap_distance.py`, which runs `decks/tap_distance.py` on each.
The cases use `wo_tap` (ties at x 0.33..0.63 of 0.96 um), `wo_inv_1` (Activ at x 0.52..1.33 of
1.44 um, NMOS y 0.69..1.33, PMOS y 1.95..2.99), `wo_xnor2tg_1` and `wo_fill_1`; rows are 3.36 um
high on `WoSite`. The worst `wo_inv_1` device is its NMOS top corner, 0.41 um beside the
substrate tie's height band, so its figure is sqrt(dx^2 + 0.41^2) for a gap dx along the row.
Placements may be off the site grid; they are on the 5 nm grid.

| case | what it holds | expected figure |
|---|---|---|
| limit_9v9.def | one row: wo_tap at 0, wo_inv_1 at x 9.19 (dx 9.89) | worst 9.898, count 0, exit 0 |
| limit_under.def | as limit_9v9, wo_inv_1 at x 9.29 (dx 9.99) | worst 9.998, count 0, exit 0 |
| limit_over.def | as limit_9v9, wo_inv_1 at x 9.295 (dx 9.995), one 5 nm step on | worst 10.003, count 1 (its NMOS), exit 1 |
| limit_10v1.def | as limit_9v9, wo_inv_1 at x 9.39 (dx 10.09) | worst 10.098, count 2 (NMOS and PMOS at 10.093), exit 1 |
| two_rows_a.def | N row: inverters at x 2 and 4; FS row: one at x 6 | ROW_0 4.718 (inverter_far, second), ROW_1 6.713; worst ROW_1 |
| two_rows_b.def | N row: inverters at x 6 and 2; FS row: one at x 4 | ROW_0 6.713 (inverter_far, first), ROW_1 4.718; worst ROW_0 |
| orientations.def | a tap and an inverter at x 4 in each of N/FN, FS/S, N/FN, FS/FS, the inverters FN, S, N, FS | 4.310, 4.310, 4.718, 4.718 (a lost x mirror gives 4.718 in the first two rows) |
| staggered.def | 4 rows, 36.96 um, endcaps at both ends; outer rows taps every 9 um, inner rows taps 18 um apart (ROW_1 at 18, ROW_2 at 9 and 27); devices centred in the widest gaps | ROW_0 4.369, ROW_1 8.859 (inverter_1), ROW_2 8.853 (xnor_2 PMOS), ROW_3 no devices; worst ROW_1, exit 0 |
| narrow.def | `tapcell`'s own output on 3 rows of 17.76 um (narrower than 18 um): ROW_1 holds only its two endcaps, an inverter centred between them | ROW_1 8.260; ROW_0 and ROW_2 no devices; exit 0 |
| no_tap.def | an inverter in ROW_1, which holds a filler and no wo_tap | ROW_1 inf, count 2, exit 1 |
| garbled.def | ROW_1 ends in `BY ;` | exit 2 |
| unknown_cell.def | a component of `wo_nand9_1`, in no LEF | exit 2 |
| off_row.def | inverter_far at y 1.00, on no ROW | exit 2 |
| past_end.def | inverter_top at x 6.48, past the end of ROW_1 | exit 2 |
| unplaced.def | inverter_far UNPLACED | exit 2 |
| taps_only.def | taps and a filler, no device in the block | exit 2 |

The tests add a missing DEF, an empty and a cut DEF, a missing LEF, a GDS folder without
`wo_inv_1.gds` (each exit 2), a hand calculation on `orientations.def` ROW_1, and the
`parity40` block placed by `block/flow.tcl`.

In `staggered.def` the taps are 18 um apart, as the plan states. OpenROAD's `tapcell` here
first snaps 9 um to 18 sites (8.64 um), so it sets inner-row taps 17.28 um apart; it was run on
5-row blocks 30 to 130 sites wide, and no row had more than 16.98 um between the tie edges.
18 um leaves 17.70 um. So the case is a bound on what `tapcell` makes.
