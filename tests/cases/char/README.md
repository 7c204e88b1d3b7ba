# Characteriser cases

Written by hand for the `tests/test_char_*.py` tests of `char/`.

| file | what | expected |
|---|---|---|
| `small_inv.toml` | a `char/cells.toml` of `wo_inv_1` on a 2 x 2 grid, and `wo_tap` | the command-line tests run on it in about a second |
| `divider.sp` | 1.2 V over 1 k and 3 k, `op`, `wrdata divider.txt v(b) v(a)` | v(b) 0.9 V |
| `unknown_subckt.sp` | `divider.sp` with R2 replaced by an instance of `wo_nosuch_1` | `ngspice.run` fails: unknown subckt |
| `no_wrdata.sp` | `divider.sp` without its `wrdata` | `ngspice.run` fails: wrote no divider.txt |
| `wrdata_good.txt` | two vectors, three rows | read |
| `wrdata_word.txt`, `wrdata_columns.txt`, `wrdata_nan.txt` | a word, a row of three fields, a `nan` | fail |
| `wrdata_empty.txt`, `wrdata_blank.txt` | no byte; blank lines only | fail: no data |
| `table.lib` | one 2 x 3 `cell_rise` table, index_1 0.1 and 0.3, index_2 0.01, 0.02 and 0.04 | read; 5 at (0.2, 0.03) |
| `unclosed.lib` | `table.lib` without its last `}` | fail |
| `table_rows.lib`, `table_columns.lib`, `table_word.lib` | `table.lib` with a third row, a short row, a word in a row | fail |
| `unknown_sense.lib` | an inverter with `timing_sense : sideways_unate` | OpenSTA warns |
| `table_falling_index.lib`, `table_nan.lib` | `table.lib` with index_1 falling; with `nan` in index_2 and the rows | fail |
| `fa_pass_capacitance.sp` | `wo_fa14tg_1` at tt, 1.2 V, 25 C: A, then CI, ramped up and down at a 0.0966 ns transition in each of the four states of the other inputs, S and CO at their max_capacitance and then at their min_capacitance (`loads.inc`, written by the test from the Liberty); prints `CHARGE most pin u w v0 v1 coulombs` per run | `tests/test_char_pass_capacitance.py`: the largest state at max_capacitance within 1 % of the typical Liberty's A and CI rise and fall capacitance |
