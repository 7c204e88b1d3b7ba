# Placement cases

Written by hand for `tests/test_check_placement.py`. `good.def` holds three rows (N, FS, N) of
`WoSite`, filled by 4 cells, 5 `wo_tap` and 3 `wo_fill_1`; each other DEF is a copy with one
fault.

| case | what differs from good.def |
|---|---|
| rows_all_n.def | ROW_1 and its cells are N |
| row_gap.def | ROW_2 sits one row height above where it should |
| unplaced.def | two more inverters, one UNPLACED and one with no placement |
| hole.def | filler_1 removed, one site of ROW_0 empty |
| overlap.def | filler_1 moved onto filler_0 |
| off_site.def | inverter_2 at x 1000, off the 0.48 um site grid |
| no_tap.def | the taps of ROW_1 replaced by fillers |
| wrong_orient.def | xnor_1 is N in an FS row |
| truncated.def | cut after line 20, no END DESIGN |
| garbled.def | ROW_2 (line 9) ends in `BY ;` |
| garbled_component.def | inverter_0 is PLACED without a location |

`parity40.v` is written by `gen_parity40.py` (40-input parity, 80 cells), which the flow tests
place and route.
