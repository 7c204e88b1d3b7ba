# Time budget

Measured on 2 cores (`taskset -c 0,1`) of this machine (8 cores, Debian 13, `chip` kind) on
2026-12-22, at commit dcf7b16 (repairs before step 2: cells that flip, the placement and routing
case); the unit tests, `make test` and `.ci/run` at commit b0eb852 (the same flow, with shared readers). Whole-process wall clock; where three runs were counted, the median is quoted with the
range. The plan's budgets are in the plan (architecture.md §12).

| part | what was run | wall, 2 cores | plan's budget |
|---|---|---|---|
| views (Magic) | `rm -rf build/{gds,cdl,pex,pex-magic,lef,work}; make all`: 4 cells x 4 views (GDS, CDL, extraction with R and C, LEF), the LEF merge and the site LEF | 5.2 s (4.6 to 5.7, 3 runs) | 2 min (15 cells) |
| placement and routing case | `make route-case`: parity40 (80 cells) placed, tapped, filled and routed by OpenROAD, 2 threads | 4.6 s (4.6 to 4.7, 3 runs) | 5 min (block flow, P&R and GDS) |
| whole `signoff run signoff/wovix.toml` | every check on the four cells (verdict SIGNOFF OPEN) | 24.3 s (23.5 to 25.4, 3 runs) | 25 min (checks and benches, all parts) |
| unit tests | `python3 -m pytest -q tests` (182 tests; 10 of them run OpenROAD) | 22.9 s (21.5 to 25.6, 3 runs) | 4 min |
| `make test` | `rm -rf build; make test`: unit tests, check-props, views, check-pex, `signoff run` | 45.7 s (1 run) | |
| `.ci/run` on a clean clone | install step (packages already present), `make test` from nothing, print the pending list | 45 s (1 run, 8 cores, HOME empty) | 60 min at most, goal 45 |
| template probe | `make probe`: 13 kit DRC runs, 2 at a time | 65 s (1 run) | not in CI |

Characterisation, benches, the block netlist and the faults do not exist yet (see
`signoff/pending`); their figures come with the steps that add them.
