# Review table

You find here, for each finding of the design review (design-review.md, DR-1 to DR-32), the
test or run that shows its fix holds and where it stands. The first review of the plan (DR-1 to
DR-11) found eleven faults before work started; the plan was changed for each. A finding
counts as covered only when that test or run exists and passes in `signoff run
signoff/wovix.toml` or `make test`; until then it is "not built yet", with the build-out step
(the plan, architecture.md §11) that adds it. Open parts are rows in `signoff/pending`.

| id | finding | test or run | status |
|---|---|---|---|
| DR-1 | Taps too far apart for WO.LU.1, no ties at row ends, and lone tapless cells always failing it | `decks/tap_distance.py` on the row cases of `tests/cases/taps/` (`tests/test_tap_distance.py`): devices at 9.9 and 10.1 um (the second reported, exit 1), two rows with the worst in each order, the worst staggered placement (8.859 um), `tapcell`'s own block narrower than one tap pitch (8.260 um), a row with no tap, a hand calculation from the DEF; `make block` on the routed block (worst 8.493 um, count 0) | rows built (step 2); the WO.LU.1 deck rule, lone cells between two wo_tap and the tie column of wide cells are not built yet, steps 8, 12 and 13 |
| DR-2 | Tie cells never resolve from all-X because their gates are set by a diode-connected device | wo_tiehl and the kit's tie cells decide with HI and LO strong | not built yet, step 7 |
| DR-3 | Magic draws no template pSD strip, so abutted cells leave pSD gaps; 0.28 um rails leave a track-1 Via1 landing too close (M1.b) | kit DRC and abutment in `signoff run` of wo_inv_1 (Y pin with Via1 landings on tracks 1 and 7), wo_tap and wo_fill_1 | covered by `signoff run` drc and abutment (step 1) |
| DR-4 | The deck's P/PB tolerance differed from the locked spec rows, and pb_layer_diff_um was never printed | 4.9 and 5.1 %, 0.47 and 0.49 um, with P longer and with PB longer; a missing pair gives exit 2 | not built yet, step 8 |
| DR-5 | Characterisation as first planned took far longer than the CI budget | characterisation time per part on 2 cores, with its run, in `doc/budget.md`: all points of an arc in one ngspice process, run folders deleted once read | combinational part built (step 3): 76 s for six cells at both corners on 2 cores; the sequential part comes in step 10 |
| DR-6 | Enumerating all loop nets leaves synchronisers undecided, and a removed latch keeper escapes | a tie cell, a four-bit cell (128 evaluations), a flop with its keeper removed | not built yet, steps 7 and 11 |
| DR-7 | One exit status for findings and for could-not-run: faults crash the bench, or undecided cells pass | `tests/test_decks.py`: a garbled, truncated or empty GDS, a layer the kit does not name, a missing top cell, file or input, and an untied well with no supply net each give 2; unclassified gates give 1; with several cells the worst cell's status, in both orders; `tests/test_decks_bench.py`: the decks bench fails on a deck run that ends with 2 and prints its counts on 1. Still to come: a cell past a state limit gives 2, the PMOS-deleted cell gives 1 with `tg_pair = 1` | exit status built (step 6); the state limit and the fault come in step 7 |
| DR-8 | The leakage agreement could not disagree: a median reference, and runs on clean cells only | 1 of 2 and 4 of 8 states in excess, in both orders; runs on keeper-removed and PMOS-deleted copies | not built yet, step 14 |
| DR-9 | Each fault run rebuilt and re-characterised everything | fault time on 2 cores in `doc/budget.md` | not built yet, steps 7, 8 and 11 |
| DR-10 | The tau bench was a slow serial fine-step search per flop and corner | forced-balance tau and the D-sweep method agree for wo_dfrtg_1 within a stated factor | not built yet, step 12 |
| DR-11 | Build-out steps two to four times their planned size | the build-out order (architecture.md §11) | applied: fifteen steps |

## Second review: DR-12 to DR-16

A second review of the plan, by reading only, found five cases in parts not built yet. Each is
written up in `doc/design_review.rst` (its cases 1 to 5) with the rule the part must follow,
and stays open as a pending row until that part and its test exist.

| id | finding | pending row | step |
|---|---|---|---|
| DR-12 | Cells wider than the free span between fixed taps (17.04 um in inner rows with our two-site wo_tap) cannot be placed | `own:case:wide_cell_tap_span` | 12, 13 |
| DR-13 | A constraint search seeded with a +-32 ps bracket and 6 steps can return a value it never bracketed | `own:case:constraint_bracket` | 10 |
| DR-14 | Setup and hold taken at the capture cliff, where CLK-to-Q is far above its table | `own:case:setup_hold_pushout` | 10 |
| DR-15 | Leakage read from VDD alone misses current delivered by pass inputs | the Liberty's leakage_power sums VDD and every input source (`char/combinational.py`); `signoff run` arcs compares leakage states of each cell with its own all-source ngspice figure (the one-device `.op` test of `tests/test_char_second.py` repeated that judgement and was removed in issue 19); the leakage benches are `own:case:leakage_from_all_sources` | Liberty built (step 3), wo_mux2tg_1's 8 states added in step 4 (a state list that misses, repeats or garbles a state fails, `tests/test_char_assemble.py`), wo_fa14tg_1's 8 states in step 5b (`signoff run` arcs at commit c3c757f passes its worst and best state at both corners); the adder bit bench of step 5b sums VDD and the three input sources in each state (`tests/test_fa_bit.py`); the leakage and leak_agree benches come in step 14 |
| DR-16 | The switch-level evaluator leaves the adder and master-slave flops undecided | `own:case:switch_level_storage_loops` | 7, 11 |

## Review of step 1 and the work orders: DR-17 to DR-22

| id | finding | test or run | status |
|---|---|---|---|
| DR-17 | Cells said SYMMETRY Y only, so 20 of 80 cells found no place in alternating R0/MX rows; with X allowed, routing left 6 Metal2 and Via1 spacing faults beside the shared VDD rails | `make check-lef` (every CORE MACRO says X Y; a MACRO with only Y fails); `make place-case` places `tests/cases/place/parity40.v` in alternating rows with `tapcell`, and the same flow with Y-only cells fails (`tests/test_check_placement.py`) | applied. The rail faults came from pins whose only Via1 landings sat on tracks 1 and 7, next to a rail that the power grid's vias reach under each strap; wo_inv_1 Y and wo_xnor2tg_1 A gained landings on inner tracks, `make check-lef` holds every pin to one, and `make route-case` routes the case under straps with no violation. The kit's DRC on the routed block comes with `routed` (step 2) |
| DR-18 | A settle level read from `.op` or a long hold passes a degraded output | `benches/fa_states.py` reads S and CO 1 ns after each input's 50 % point (`tests/test_fa_states.py`: a level that ramps to its rail at 200 mV a ns and is 100 mV off at the read prints 100.000, so a read 50 ps early, which printed 110, fails); `tests/test_fa_bench.py`: the keeper-removed copy prints settle_mv 599.4 (typical) and 1013.3 (slow), and its PB within 15 % of VDD less Vtn with body effect by hand, S below it | built (step 5a) |
| DR-19 | A bench lighter than the block: a bare inverter load and a strong driver | `benches/fa_states.sp` drives A and B from wo_mux2tg_1 and CI from wo_inv_1 and loads S and CO with a wo_inv_1 input and 1.2 fF; the Liberty's S and CO max_capacitance is wo_inv_1's A at each corner plus that wire (`tests/test_char_unbuffered.py` reads both from the committed Liberty and holds every bench's wire to `char/cells.toml`); in the block each adder's A is driven by a wo_buf_2 and B by a wo_mux2tg_1, each with nothing else on it, and CI by a wo_inv_1, each S and CO drives its restoring wo_inv_1 alone (the flow fails otherwise, `tests/test_route.py`), and `make sta` counts max_capacitance violations itself and fails on any (`tests/test_sta.py`: an S limit 0.002 fF under the largest routed S load fails, 0.002 fF over passes, at both corners) | built (steps 5a and 5b): `make sta` with the Liberty of commit 3b71244, 0 violations at both corners (README, Routed block). With 0.85 fF of wire, add_6/S broke its limit by 0.008 fF (commit 6ae1788), so the allowance became 1.2 fF and the bench loads the same |
| DR-20 | Width caps below what a Metal1-only TG cell can reach | `scripts/check_lef.py` (`make check-lef`; `tests/test_check_lef.py`) holds each cell's LEF SIZE to the brief's cap: wo_mux2tg_1 at most 10 sites and wo_fa14tg_1 at most 17, each with a case at its cap that passes and one a site past it that fails; the committed LEF passes the same check | built: mux 9 sites (step 4), adder 11 sites (step 5a), both within their caps in the committed LEF |
| DR-21 | Steps twice their size | the build-out order (architecture.md §11): repairs in their own order, step 5 split into 5a and 5b | applied |
| DR-22 | The adder compared with a kit adder that drives its own outputs | `make report-fa-bit` (`benches/fa_bit.py`): wo_fa14tg_1 with its two restoring wo_inv_1 beside 2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1, in one deck per corner with the same drivers and loads, on `signoff extract` netlists of all six cells; `tests/test_fa_bit.py` checks the leakage of every state against the cells' Liberty leakage sums (ours within 1 %, the kit's within 15 %) | built (step 5b): `reports/fa_bit_comparison.md` at commit 3b71244 |

## Review of the deck orders: DR-23 to DR-27

| id | finding | test or run | status |
|---|---|---|---|
| DR-23 | A removed keeper unpairs P and PB, so WO.TG.2 never judges P and the fault run is undecided | the keeper-removed adder flags P degraded in (0,0,0) with exit 1 | not built yet, step 7b |
| DR-24 | Keepers defined through switches leave the clean adder undecided | wo_fa14tg_1 decides in all 8 states | not built yet, step 7a |
| DR-25 | WO.TG.3 flags every series-stack node | sg13g2_nand2_1 and sg13g2_dfrbp_1 give no WO.TG.3 finding, sg13g2_ebufn_2 with TE_B = 1 gives one | not built yet, step 7b |
| DR-26 | Row cells have no ties, and a proof on kit cells cannot show it; the kit's `sg13g2.map` lacks Activ, GatPoly, pSD and NWell | `tests/test_decks.py`: wo_inv_1 and wo_fill_1 extract clean, wo_inv_1's devices, W, L and bodies equal its schematic, and its two joins are listed; every own cell equals its schematic; layers come from `sg13g2.lyp` by name (`decks/rule_decks/common.lvs`); the decks bench in `signoff run` (`unclassified = 0` over the own cells and the block) | covered (step 6); bulk-only nets in the switch-level rules come in step 7 |
| DR-27 | `signoff extract` refuses a faulted copy whose device count differs from its schematic | `tests/faults/fa_keeper_removed.patch` removes MNK from the copy's layout and schematic; `tests/test_fa_bench.py` counts 13 devices in its extraction before it simulates; the confirmation runs come in step 7b | built for the adder (step 5a); step 7b |
| DR-28 | A dropped tap is never 10 um away if the neighbour row's ties count, and the fault re-streamed only the GDS | the ROW_1 case at 16.52 um by own row; the tap_dropped fault's test names its devices | not built yet, step 8b |
| DR-29 | P and PB have no labels, and Magic drops a poly label | the clean library and the kit run give exit 0 or 1 with WO.TG.4 not applicable outside the adder; the adder's GDS holds both Metal1 labels | not built yet, step 8a |
| DR-30 | Leaving pads out unbalances the clean adder's P and PB | draw.py and the deck within 0.01 um on the adder; the L-shaped hand case | not built yet, step 8a |
| DR-31 | deck_rings passes over no ring | `rings_judged` held at 2 or more by a [[goal]]; the open-ring fault | not built yet, step 8b |
| DR-32 | Geometric findings cannot be confirmed in ngspice | the confirmation table: WO.TG.2, WO.TG.3 and WO.LAT findings simulated, WO.TG.1 through its degraded level, WO.TG.4 and WO.LU.1 by their hand checks | not built yet, step 9 |
