Hand-written wrdata cases for `tests/test_fa_states.py`: a header without v(co) (`no_co.txt`), a line with a word in it (`word.txt`), a short line (`short_line.txt`).
