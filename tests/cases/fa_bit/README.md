Cases for `tests/test_fa_bit.py`.

| file | what |
|---|---|
| `walk_no_column.txt` | a walk file whose header lacks i(vbit_k) |
| `walk_word.txt` | a walk file with a word for a number on one line |
| `walk_short_line.txt` | a walk file with one value missing on one line |
| `walk_few_rows.txt` | a walk file of 99 rows, one short of the least |
| `walk_time_back.txt` | a walk file whose time steps back on one line |
| `leak_typ/leak_ABC.txt` | the 8 leakage files that `benches/fa_bit_leak.sp` writes at typ_1p20V_25C, copied from a run of `benches/fa_bit.py` at commit 8a5fc1f |
| `cells.lef` | two macros with SIZE lines, one macro with a garbled SIZE, one with two |
| `leakage.lib` | a cell with two leakage groups for one state, one whose when is not a product of literals, one whose value is a word |
