# Kit comparison cases

Hand-written Liberty files for `tests/test_kit_comparison.py`: one inverter each, 2x2 tables
around the common point of `common.toml` (0.0966 ns, 0.0234 pF) with one value throughout.

| file | what |
|---|---|
| `ours.lib`, `kit.lib`, `char.lib` | ours, the kit's and the kit's by char/; worst leakage state first in ours, last in the kit's; ours faster on rise and slower on fall, with less internal energy on rise and more on fall; char/ 9 % above the kit on rise delay, 11 % on fall |
| `kit_no_cell.lib` | no sg13g2_inv_1 |
| `ours_no_pin.lib` | no pin A |
| `char_no_arc.lib` | the only arc from A has a `when` |
| `kit_no_table.lib` | no fall_transition |
| `kit_no_power.lib` | no internal_power group |
| `kit_garbled_table.lib`, `ours_word_table.lib` | a short row; a word among the values |
| `ours_unclosed.lib` | cut off inside the cell |
| `kit_load_outside.lib`, `kit_load_edge.lib` | tables end at 0.0233 pF; at 0.0234 pF |
| `ours_time_ps.lib` | time_unit 1ps |
| `kit_zero_capacitance.lib` | rise_capacitance 0 |
| `ours_no_leakage_state.lib` | no leakage_power group |
| `char_thresholds.lib` | slew_lower_threshold_pct_rise 10 |
| `kit_when_slower.lib` | a `when` arc with a longer fall delay than the arc without, written after it |
| `kit_when_slower_first.lib` | the same `when` arc written before the arc without |
| `kit_when_equal.lib` | a `when` arc as slow as the arc without, written before it: the arc without is taken and nothing is named |
| `ours_when.lib`, `char_when.lib` | a `when` group beside the one without, written "A" in ours and "(A)" in char/'s, with `kit_when_slower.lib`'s "A": one row set for the `when` group |
| `ours_when_garbled.lib` | a `when` joined by `+`, which the report does not read |
