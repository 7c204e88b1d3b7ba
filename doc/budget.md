# Time budget

Measured on 2 cores (`taskset -c 0,1`) of this machine (8 cores, Debian 13, `chip` kind) on
2026-12-22: views, block flow and `signoff run` at commit fd1bb6d (step 2: six cells and the
routed block); the unit tests and `make test` at commit acbc303; `.ci/run` as its row says.
Whole-process wall clock; where three runs were counted, the median is quoted with the range.
The plan's budgets are in the plan (architecture.md §12).

| part | what was run | wall, 2 cores | plan's budget |
|---|---|---|---|
| views (Magic) | `rm -rf build/{gds,cdl,pex,pex-magic,lef,work}; make all`: 6 cells x 4 views (GDS, CDL, extraction with R and C, LEF), the LEF merge and the site LEF | 5.8 s (5.7 to 6.0, 3 runs) | 2 min (15 cells) |
| block flow | `make block`: wo_block (44 row cells, 294 instances) placed, tapped, routed and filled by OpenROAD (2 threads), its rows checked, streamed to GDS by KLayout, tap distance per row | 5.6 s (5.4 to 6.0, 3 runs) | 5 min (block flow, P&R and GDS) |
| whole `signoff run signoff/wovix.toml` | every check on the six cells and the routed block (verdict SIGNOFF OPEN) | 42.1 s (41.0 to 45.6, 3 runs) | 25 min (checks and benches, all parts) |
| unit tests | `python3 -m pytest -q tests` (229 tests; 12 of them run OpenROAD) | 75.8 s (1 run) | 4 min |
| `make test` | `rm -rf build; make test`: unit tests, check-props, views, check-pex, `make block`, `signoff run` | 142.9 s (1 run) | |
| `.ci/run` on a clean clone | install step (packages already present), `make test` from nothing, print the pending list, at commit 76c59b7 | 124 s (1 run, 8 cores, HOME empty) | 60 min at most, goal 45 |
| template probe | `make probe`: 13 kit DRC runs, 2 at a time | 65 s (1 run) | not in CI |

Characterisation, benches and the faults do not exist yet (see `signoff/pending`); their
figures come with the steps that add them.
