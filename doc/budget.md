# Time budget

Measured on 2 cores (`taskset -c 0,1`) of this machine (8 cores, Debian 13, `chip` kind) on
2026-12-22: views and block flow at commit fd1bb6d (step 2: six cells and the routed block);
`make test` and the characterisation of each cell at commit 6f41bc5 (step 3); characterisation
of all cells, the unit tests and `signoff run` at commit 6c463cc (step 4, with wo_mux2tg_1);
`.ci/run` at commit 7f8e5e6; the unit tests, `signoff run` and `.ci/run` again at commit 6597924
(step 5a, with wo_fa14tg_1 and its benches); the unit tests and `.ci/run` at commit fc279ea (the
repairs of steps 4 and 5a, whose planted char/ faults characterise wo_inv_1 14 times); on
2026-12-23 the unit tests and `.ci/run` at commit 3dc0268 (step 5b: the adder's Liberty, the
block's ripple adder, the adder bit bench) and the characterisation at commit 686df58 (with the
input pins' energy); the unit tests and `.ci/run` at commit adf8108 (step 6: the deck runner, its tests and the decks bench);
the unit tests on two pytest-xdist workers at commit 7130681.
Whole-process wall clock; where three runs were counted, the median is quoted with the range.
The plan's budgets are in the plan (architecture.md §12).

| part | what was run | wall, 2 cores | plan's budget |
|---|---|---|---|
| views (Magic) | `rm -rf build/{gds,cdl,pex,pex-magic,lef,work}; make all`: 6 cells x 4 views (GDS, CDL, extraction with R and C, LEF), the LEF merge and the site LEF | 5.8 s (5.7 to 6.0, 3 runs) | 2 min (15 cells) |
| block flow | `make block`: wo_block (44 row cells, 294 instances) placed, tapped, routed and filled by OpenROAD (2 threads), its rows checked, streamed to GDS by KLayout, tap distance per row | 5.6 s (5.4 to 6.0, 3 runs) | 5 min (block flow, P&R and GDS) |
| whole `signoff run signoff/wovix.toml` | every check on the eight cells and the routed block (52 row cells), logic, liberty and arcs included, and the fa_states and fa_count benches (verdict SIGNOFF OPEN) | 39.9 s (1 run, commit 6597924) | 25 min (checks and benches, all parts) |
| characterisation, combinational | `python3 -m char liberty --jobs 2` on a clean clone: eight cells at both corners, 30 arcs (wo_fa14tg_1's 18 at 21 points, the others at 49) and three input pins' energy, both input edges, one ngspice process per arc or pin and corner | 220 s at commit 686df58 (1 run, `taskset -c 6,7`, another characterisation on other cores for part of it); 129.9 s at commit 6c463cc (12 arcs) | 5 min (about 30 arcs) |
| unit tests | `make unit`: `python3 -m pytest -q -n 2 --dist loadfile tests`, two workers, each test file on one (before commit 7130681, `python3 -m pytest -q tests` in one process; some tests run OpenROAD, OpenSTA or ngspice, `tests/test_fa_bench.py` runs the adder's bench three times through `signoff sim`, two of them on a keeper-removed copy, and `tests/test_char_second.py` runs `char/` 14 times at one point) | 198.3 s (934 tests) at commit 6f4d458 on two workers inside the clean-clone `.ci/run` below (`taskset -c 0,1`); 189.0 s (934 tests) at commit 7130681 on two workers (`taskset -c 0,1 make unit` with `build/` already made, 1 run); in one process: 288.7 s (812 tests) at commit adf8108 (step 6), over the plan's 4 min: the deck tests there start KLayout 39 times, about 2 s of start-up each; 181.4 s (707 tests) at commit 3dc0268; 134.4 s (604 tests) at commit fc279ea; 107.6 s (583 tests) at commit 6597924 (1 run each, inside the `.ci/run` below) | 4 min |
| `make test` | `rm -rf build; make test`: check-props, views, Liberty, unit tests, check-pex, `make block`, `make sta`, `signoff run` | 215.3 s (1 run) | |
| `.ci/run` on a clean clone | install step (packages already present), `make test` from nothing, print the pending list | 475 s at commit 6f4d458 (934 tests on two pytest-xdist workers, 198.3 s of them the unit tests; `taskset -c 0,1`, HOME empty); 617 s at commit adf8108 (812 tests; `taskset -c 0,1`); 519 s at commit 3dc0268 (707 tests; `taskset -c 4,5`), 340 s at commit fc279ea (604 tests), 319 s at commit 6597924 (583 tests), 249 s at commit 7f8e5e6 (1 run each, 2 cores by `taskset`, HOME empty) | 60 min at most, goal 45 |
| decks, kit library | `klayout -b -r decks/wovix.lvs` on all 84 cells of `sg13g2_stdcell.gds` in one process, compared with the kit's CDL (`make deck-kit` without the report) | 3.75 s on one core (3.62 to 3.81, 3 runs, `taskset -c 7`) at commit fe7a6fc, with pins paired by name; 4.25 s (4.24 to 4.33, 3 runs, `taskset -c 3`) at commit 4d69c26, 4.50 s there without the compare (4.10 to 4.83) | under a minute on one core (the plan's goal); 2 min for all deck runs |
| decks bench | `python3 benches/decks.py`: the 8 own cells in one process, the routed block in another, the wo_fa14tg_1 width check, `taskset -c 3`, commit 4d69c26 | 6.1 s on one core (5.97 to 7.37, 3 runs) | 2 min (with the kit library) |
| template probe | `make probe`: 13 kit DRC runs, 2 at a time | 65 s (1 run) | not in CI |

Characterisation per cell, both corners, `python3 -m char liberty --cells NAME --jobs 2` (1 run
each, commit 6f41bc5):

| cell | arcs per corner | wall, 2 cores |
|---|---|---|
| wo_inv_1 | 1 | 4.8 s |
| wo_buf_2 | 1 | 13.2 s |
| wo_tiehl | 0 (leakage only) | 0.5 s |
| wo_xnor2tg_1 | 4 (A and B, each side state) | 51.0 s |
| wo_mux2tg_1 | 6 (A0, A1 and S, each side state) | about 80 s: the whole run less the one before it (49.9 s at commit acbeb30) |
| wo_tap, wo_fill_1 | 0 (no devices) | 0.3 s each |

An arc takes 4 to 13 s on one core (the step is held to a 40th of a rough output edge). The
12 arcs of seven cells, at two corners, are 24 ngspice runs in 129.9 s on 2 cores, 5.4 s a run.
wo_fa14tg_1's 18 arcs run at 21 points, each run at least 1 ns past its ramp; steps of at most
4 ps (`char/cells.toml`) took one of them (A to S while !B&!CI, slow corner) 3.7 s on one core
against 6.5 s at the rough edge's step, with three such runs sharing the machine. The whole
library, 30 arcs and three input pins, takes 220 s on 2 cores, within the plan's 5 min.
`make sta` takes under 1 s for both corners. The adder's two benches run inside `signoff run`
(one `signoff sim` of fa_states took 7.0 s at the typical corner, all 8 cores free); the other benches and the faults do
not exist yet (see `signoff/pending`); their figures come with the steps that add them.
