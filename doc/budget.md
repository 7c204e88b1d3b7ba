# Time budget

Measured on 2 cores (`taskset -c 0,1`, or pinned to CPUs 0 and 1) of this machine (8 cores,
Debian 13, `chip` kind) on 2026-12-22, at commit 4dc37b6 (step 1: four cells). Whole-process wall
clock; where three runs were counted after one warm-up, the median is quoted with the range.
The plan's budgets are in the plan (architecture.md §12).

| part | what was run | wall, 2 cores | plan's budget |
|---|---|---|---|
| views (Magic) | `rm -rf build/{gds,cdl,pex,lef,work}; make all`: 4 cells x 4 views (GDS, CDL, extraction with R and C, LEF), the LEF merge and the site LEF | 2.9 s (2.5 to 3.1, 3 runs) | 2 min (15 cells) |
| whole `signoff run signoff/wovix.toml` | every check on the four cells (verdict SIGNOFF OPEN) | 15.6 s (14.6 to 16.4, 3 runs) | 25 min (checks and benches, all parts) |
| unit tests | `python3 -m pytest -q tests` (96 tests) | 3.3 s (3.1 to 3.6, 3 runs) | 4 min |
| `make test` | unit tests, check-props, `make` (views already built), `signoff run` | 20.2 s (1 run) | |
| `.ci/run` on a clean clone | install step (packages already present), `make test` from nothing, print the pending list | 18.5 s (1 run, 8 cores, HOME empty) | 60 min at most, goal 45 |
| template probe | `make probe`: 13 kit DRC runs, 2 at a time | 64 s (1 run) | not in CI |

Characterisation, benches, the block flow and the faults do not exist yet (see `signoff/pending`);
their figures come with the steps that add them.
