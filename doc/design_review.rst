=============
Design review
=============

The plan (architecture.md) was reviewed before work started and again as its steps were filed;
the review is design-review.md, beside the plan. This table gives you its result: for each finding, DR-1 to
DR-38, the case that fails as planned, its severity, the fix made to the plan, the test or run
that shows the fix holds, and where that stands. The second review's five cases (DR-12 to
DR-16) are written out below the table.

DR-1 to DR-34 are serious: each would stop a step as planned or let a planted fault escape.
DR-35 to DR-38 are minor, as their reviewer rated them. A finding counts as covered only when
its test or run exists and passes in ``signoff run signoff/wovix.toml`` or ``make test``; until
then it is "not built yet", with the step that adds it. Steps are those of the build-out order,
the plan (architecture.md §11). Open parts are rows in ``signoff/pending``.

.. contents::
   :local:
   :depth: 2


Findings
========

.. list-table::
   :header-rows: 1
   :widths: 5 13 20 6 20 24 12

   * - id
     - finding
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - status
   * - DR-1
     - Taps too far apart for WO.LU.1, and lone tapless cells always fail it
     - ``tapcell -distance 20`` puts taps 40 um apart in inner rows and none at row ends, so TG
       devices sit about 20 um from a tie; a lone tapless cell has no tie at all; a 25 um
       synchroniser has devices over 12 um from any tie
     - serious
     - Endcap and tap both wo_tap, D_tap = 9 from the template file; WO.LU.1 judged on rows and
       blocks, a lone cell between two wo_tap at the largest pitch; a tie column in cells over
       16 um
     - ``decks/tap_distance.py`` on the row cases of ``tests/cases/taps/``
       (``tests/test_tap_distance.py``): devices at 9.9 and 10.1 um (the second reported, exit
       1), two rows with the worst in each order, the worst staggered placement (8.859 um),
       ``tapcell``'s own block narrower than one tap pitch (8.260 um), a row with no tap, a hand
       calculation from the DEF; ``make block`` on the routed block (worst 8.493 um, count 0)
     - Rows built (step 2); the WO.LU.1 deck rule, lone cells between two wo_tap and the tie
       column of wide cells not built yet, steps 8, 12 and 13
   * - DR-2
     - Tie cells cannot be decided
     - wo_tiehl sets its gates through a diode-connected device; from all-X that net never
       resolves, so the cell stays undecided
     - serious
     - A device with its gate tied to its drain is a weak pull to its source value
     - wo_tiehl and the kit's tie cells decide, with HI and LO strong
     - Not built yet, step 7
   * - DR-3
     - Magic draws no template pSD strip; 0.28 um rails break M1.b
     - Magic makes pSD around each p-device only, so abutted cells leave pSD gaps (pSD.b); a
       Via1 landing on track 1 sits 0.175 um from a 0.28 um rail, where M1.b needs 0.18 um
     - serious
     - The pSD strip is a ``MASKHINTS_PSD`` property written into every .mag from the template
       file; rails 0.27 um
     - Kit DRC and abutment in ``signoff run`` of wo_inv_1 (Y pin with Via1 landings on tracks
       1 and 7), wo_tap and wo_fill_1
     - Covered by ``signoff run`` drc and abutment (step 1)
   * - DR-4
     - The deck's P/PB tolerance contradicts the specification
     - The deck allowed max(5 %, 0.24 um) per layer against the locked 5 % of total and 0.48 um
       on any layer, and never printed ``pb_layer_diff_um``: 12.00 against 12.55 um on Metal2
       passed the deck and failed the lock
     - serious
     - The deck prints the three locked figures; run alone it takes the limits from the
       project's copy of the specification; a declared pair not found is exit 2
     - 4.9 and 5.1 %, 0.47 and 0.49 um, with P longer and with PB longer; a missing pair gives
       exit 2
     - Not built yet, step 8
   * - DR-5
     - Characterisation far over the CI budget
     - 7x7 tables and 4x4 constraint tables by 12-step bisections, one ngspice process per
       point: about 80 minutes on 2 cores
     - serious
     - All points of an arc in one ngspice process; constraint searches seeded from the
       neighbour point (at most 6 steps); constraint tables at most 4x4; run folders deleted
       once read
     - Characterisation time per part on 2 cores, with its run, in ``doc/budget.md``
     - Combinational part built (step 3): 76 s for six cells at both corners on 2 cores; the
       sequential part comes in step 10
   * - DR-6
     - Storage states: undecidable cells and a keeper fault that escapes
     - Every assignment of loop nets gives 2^26 evaluations for wo_sync2r_1; removing a latch
       keeper removes its loop, so WO.LAT.1 has nothing to judge
     - serious
     - State bits from the cell's Liberty ``ff`` and ``latch`` groups, one seeded bit per latch
       at 0 and 1; a declared bit with no loop holding both values is a WO.LAT.1 finding
     - A tie cell, a four-bit cell (128 evaluations), a flop with its keeper removed
     - Not built yet, steps 7 and 11
   * - DR-7
     - One exit status for findings and for could-not-run
     - A deck exiting non-zero on findings crashes the decks bench under every fault; masking
       the status lets an undecided cell print zeros and pass
     - serious
     - Exit 0 clean, 1 findings, 2 could not run or undecided; benches fail only on 2
     - ``tests/test_decks.py``: a garbled, truncated or empty GDS, a layer the kit does not
       name, a missing top cell, file or input, an untied well with no supply net, and a net
       that is the bulk of both kinds each give 2; an unknown ``-rd`` name, a schematic line the
       reader ignores, an empty schematic or one without a judged cell, and a report, summary or
       netlist in a missing folder give 2 before any cell is judged (issue 31); unclassified
       gates give 1; with several cells the worst cell's status, in both orders, and a cell with
       a could-not-run cause and a finding gives 2; ``tests/test_decks_bench.py``: the decks
       bench fails on a deck run that ends with 2, on a summary line it cannot read and on a
       rule counted twice, and prints its counts on 1; ``tests/test_deck_kit.py``: the kit
       report refuses a summary whose status is not the deck's exit status. Still to come: a
       cell past a state limit gives 2, the PMOS-deleted cell gives 1 with ``tg_pair = 1``
     - Exit status built (step 6, bad inputs in issue 31); the state limit and the fault come
       in step 7
   * - DR-8
     - The leakage agreement could never disagree
     - "Over 10x the cell's median state" cannot fire for a two-state cell, nor when half of an
       adder's eight states are bad; the study ran on clean cells only
     - serious
     - Expected leakage per state from its off devices, excess above 3x that; the study also
       runs on the keeper-removed and PMOS-deleted copies, where both sides must be non-empty
     - 1 of 2 and 4 of 8 states in excess, in both orders; runs on keeper-removed and
       PMOS-deleted copies
     - Not built yet, step 14
   * - DR-9
     - Fault runs rebuild everything
     - Each fault copy re-extracts, re-characterises and re-routes: about 115 minutes for seven
       faults on 2 cores
     - serious
     - Each fault builds only the patched cell's GDS, or re-streams the block with one tap left
       out; the decks bench reads built GDS
     - Fault time on 2 cores in ``doc/budget.md``
     - Not built yet, steps 7, 8 and 11
   * - DR-10
     - The tau bench is a serial fine-step search
     - Bisecting the balance point to 1e-17 s and sweeping offsets takes 7-10 minutes per flop
       and corner, 28-40 minutes for four flops at two corners
     - serious
     - Release the latch from a forced balance, one run per flop and corner; the D sweep runs
       once, for wo_dfrtg_1 at the typical corner, as the second simulation
     - Forced-balance tau and the D-sweep method agree for wo_dfrtg_1 within a stated factor
     - Not built yet, step 12
   * - DR-11
     - Build-out steps two to four times their size
     - The first step and the deck step each needed 7-11 hours
     - serious
     - Fifteen steps of about three hours; ``signoff run --only`` checks one part while the
       whole run goes to the background
     - The build-out order (architecture.md §11)
     - Applied: fifteen steps
   * - DR-12
     - Wide cells fit between no taps
     - The free span between fixed taps is 17.04 um in inner rows and 8.04 um in the first and
       last; a 20 um synchroniser fits in no row and detailed placement fails (case 1 below)
     - serious
     - Cells kept under 17 um; one that cannot be is placed and fixed before ``tapcell``, with a
       wo_tap at each end and a blockage over its span
     - A row case with the widest cell between its own taps, and the block placing it
     - Not built yet, steps 12 and 13; pending row ``own:case:wide_cell_tap_span``
   * - DR-13
     - A constraint search that never brackets
     - A +-32 ps bracket and 6 steps test neither end: a neighbour at 60 ps and a true setup of
       140 ps give 92 ps, 48 ps optimistic (case 2 below)
     - serious
     - Both ends tried first, the bracket doubled at most 4 times until one end passes and one
       fails, else the characterisation fails; at most 14 trials a point
     - A setup 100 ps outside the starting bracket is found; one outside +-512 ps fails
     - Not built yet, step 10; pending row ``own:case:constraint_bracket``
   * - DR-14
     - Setup and hold taken at the capture cliff
     - A trial 1 ps from failure captures the right value with CLK-to-Q several tau late; STA
       uses the table's CLK-to-Q and the next stage misses (case 3 below)
     - serious
     - A trial passes only when CLK-to-Q is within 10 % of its value with early data
     - On wo_dfrtg_1, CLK-to-Q at the reported setup within 10 % of its early-data value
     - Not built yet, step 10; pending row ``own:case:setup_hold_pushout``
   * - DR-15
     - Leakage read from VDD alone
     - Pass inputs carry leakage that VDD does not: in wo_xnor2tg_1 at the slow corner VDD
       carries 50 to 66 % of the static power in three of four states (case 4 below)
     - serious
     - Leakage is total static power over VDD, every input source included, for own and kit
       cells, in Liberty and in leak_agree
     - The Liberty's leakage_power sums VDD and every input source (``char/combinational.py``);
       ``signoff run`` arcs compares each cell's leakage states with its own all-source ngspice
       figure (a one-device ``.op`` test in ``tests/test_char_second.py`` repeated that
       judgement and was removed in issue 19); a state list that misses, repeats or garbles a
       state fails (``tests/test_char_assemble.py``); the adder bit bench sums VDD and the
       three input sources in each state (``tests/test_fa_bit.py``)
     - Liberty built (step 3), wo_mux2tg_1's 8 states in step 4, wo_fa14tg_1's 8 states in
       step 5b (``signoff run`` arcs at commit c3c757f passes its worst and best state at both
       corners); the leakage and leak_agree benches come in step 14, pending row
       ``own:case:leakage_from_all_sources``
   * - DR-16
     - Adders and flops left undecided by the switch-level evaluator
     - The adder's P has a sure path to 1 and a possible one to 0 through its keeper (gate PB at
       X), so neither resolves; a flop whose Liberty declares one bit leaves its master at X
       (case 5 below)
     - serious
     - Keepers weaker than a conducting path; storage loops found from the netlist, each seeded
       at 0 and 1
     - wo_fa14tg_1, wo_dfrtg_1 and sg13g2_dfrbp_1 decide in every state
     - Not built yet, steps 7 and 11; pending row ``own:case:switch_level_storage_loops``
   * - DR-17
     - Cells that cannot flip
     - With SYMMETRY Y only, 20 of 80 cells found no place in alternating R0/MX rows; with X
       allowed, routing left 6 Metal2 and Via1 spacing faults beside the shared VDD rails
     - serious
     - Cells say SYMMETRY X Y, the site Y; the rail faults came from pins whose only Via1
       landings sat on tracks 1 and 7, so wo_inv_1 Y and wo_xnor2tg_1 A gained landings on
       inner tracks
     - ``make check-lef`` (every CORE MACRO says X Y, one with only Y fails; every pin has a
       landing on an inner track); the block flow places ``tests/cases/place/parity40.v`` in
       alternating rows with ``tapcell``, and with Y-only cells fails
       (``tests/test_check_placement.py``); ``make route-case`` routes the case under straps
       with no violation
     - Applied (a repair before step 2); the kit's DRC on the routed block comes with
       ``signoff run``'s ``routed`` check (step 2)
   * - DR-18
     - A settle level read too late passes a degraded output
     - A 1 passed by a 0.5 um NMOS into a wo_inv_1-sized gate sat 450 mV low at 2 ns but only
       164 mV (tt) and 66 mV (ss) low at DC, so a ``.op`` or long hold hides the loss
     - serious
     - Read S and CO 1 ns after the last input's 50 % point, never from ``.op``; a
       keeper-removed copy must print above 50 mV at both corners, checked against VDD less Vtn
       with body effect by hand
     - ``benches/fa_states.py`` reads S and CO 1 ns after each input's 50 % point
       (``tests/test_fa_states.py``: a level ramping to its rail at 200 mV a ns and 100 mV off
       at the read prints 100.000, so a read 50 ps early, which printed 110, fails);
       ``tests/test_fa_bench.py``: the keeper-removed
       copy prints settle_mv 599.4 (typical) and 1013.3 (slow), its PB within 15 % of the hand
       estimate, S below it
     - Built (step 5a)
   * - DR-19
     - A bench lighter than the block
     - A bare wo_inv_1 input as load and max_capacitance, while 5 um of Metal2 adds 0.85 fF, so
       every routed S and CO breaks it; a wo_buf_2 driver beats the keepers with half the
       source resistance of the block's mux
     - serious
     - max_capacitance is a restoring input plus a stated wire allowance; the bench loads that
       and drives from the weakest cell the block puts on each input
     - ``benches/fa_states.sp`` drives A and B from wo_mux2tg_1 and CI from wo_inv_1 and loads
       S and CO with a wo_inv_1 input and 1.2 fF, the Liberty's max_capacitance at each corner
       (``tests/test_char_unbuffered.py`` reads both from the committed Liberty and holds every
       bench's wire to ``char/cells.toml``); in the block each adder's A is driven by a
       wo_buf_2, B by a wo_mux2tg_1 and CI by a wo_inv_1, each with nothing else on it, and each
       S and CO drives its restoring wo_inv_1 alone (the flow fails otherwise,
       ``tests/test_route.py``); ``make sta`` fails on any max_capacitance violation
       (``tests/test_sta.py``: a limit 0.002 fF under the largest routed S load fails, 0.002 fF
       over passes, at both corners)
     - Built (steps 5a and 5b): ``make sta`` with the Liberty of commit 3b71244, 0 violations at
       both corners; at 0.85 fF, add_6/S broke its limit by 0.008 fF (commit 6ae1788), so the
       allowance became 1.2 fF
   * - DR-20
     - Width limits below what a Metal1-only TG cell can reach
     - The mux's six gate columns at the kit mux's 0.8 um need 10 sites, so an 8-site cap leaves
       0.64 um a column; the adder's seven columns at 0.96 um (as wo_xnor2tg_1 needed) fill all
       14 sites, with no room for matched P/PB routes
     - serious
     - The mux aims at 8 sites with a limit of 10, the adder at 14 with a limit of 17; each
       closing note says what set the width
     - ``scripts/check_lef.py`` (``make check-lef``; ``tests/test_check_lef.py``) holds each
       cell's LEF SIZE to the plan's width limit, with a case at each limit that passes and one
       a site past it that fails; the committed LEF passes the same check
     - Built: mux 9 sites (step 4), adder 11 sites (step 5a), both within their limits in the
       committed LEF
   * - DR-21
     - Steps twice their size
     - Step 4 carried five repairs beside a new cell, step 5 the hardest layout, two benches,
       18 split arcs, a block chain and a report: 6-8 hours each
     - serious
     - The repairs are their own order, before step 2; step 5 split into 5a (cell, fa_states,
       fa_count) and 5b (Liberty, block chain, comparison)
     - The build-out order (architecture.md §11)
     - Applied
   * - DR-22
     - The adder compared with a kit adder that drives its own outputs
     - Our S and CO each need a restoring cell, which a comparison with half of 45.4 um2 leaves
       out; CI to CO through one TG into an inverter input flatters ours by a gate delay
     - serious
     - Compare per bit with the restoring cells included, both adders in one ngspice bench with
       the same drivers and loads on ``signoff extract`` netlists
     - ``make report-fa-bit`` (``benches/fa_bit.py``): wo_fa14tg_1 and its two wo_inv_1 beside
       2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1, one deck per corner, on ``signoff
       extract`` netlists of all six cells; ``tests/test_fa_bit.py`` checks each state's leakage
       against the cells' Liberty sums (ours within 1 %, the kit's within 15 %)
     - Built (step 5b): ``reports/fa_bit_comparison.md`` at commit 3b71244
   * - DR-23
     - A removed keeper unpairs P and PB, so WO.TG.2 never judges P
     - With P's keeper removed, P is Z in (1,1,1), so P and PB stop being complements, S and CO
       become X and the fault run exits 2, which is no catch
     - serious
     - Complements judged over the states where both nets hold 0 or 1; WO.TG.2 judges every net
       that drives a pass gate; an X that follows from a flagged net is reported with it (exit 1)
     - The keeper-removed adder flags P degraded in (0,0,0) with exit 1
     - Not built yet, step 7b
   * - DR-24
     - Keepers defined through switches leave the clean adder undecided
     - The adder's XOR pass devices are no switches, so its keepers keep full strength; in
       (1,0,x) P and PB stay X: exit 2 on the clean library
     - serious
     - Keepers found from structure before evaluation: a device of a cross-coupled pair or
       feedback inverter whose output also has a channel path to a pin or another signal net
     - wo_fa14tg_1 decides in all 8 states
     - Not built yet, step 7a
   * - DR-25
     - WO.TG.3 flags every series-stack node
     - sg13g2_nand2_1's node between its two NMOS floats at A = B = 0; 61 of the 84 kit cells
       have such a node, so deck_floating fails a clean library and real floats are buried
     - serious
     - WO.TG.3 judges signal nets only; an internal stack node that drives nothing is listed as
       information
     - sg13g2_nand2_1 and sg13g2_dfrbp_1 give no WO.TG.3 finding, sg13g2_ebufn_2 with TE_B = 1
       gives one
     - Not built yet, step 7b
   * - DR-26
     - Row cells have no ties, and a proof on kit cells cannot show it; the kit's
       ``sg13g2.map`` lacks Activ, GatPoly, pSD and NWell
     - A ``mos4`` extraction of wo_inv_1 puts each body on a net of bulk terminals only, so
       every own row cell fails its compare and those nets float for WO.TG.3; taking
       ``sg13g2.map`` as the layer map would stop every run
     - serious
     - Untied wells joined to the cell's supplies (``-rd supplies=``) and listed; bulk-only nets
       kept out of the switch-level rules; WO.EXT's unassigned shapes are Activ and GatPoly;
       layers from ``sg13g2.lyp`` or the kit's LVS layer
       definitions
     - ``tests/test_decks.py``: wo_inv_1 and wo_fill_1 extract clean, wo_inv_1's devices, W, L
       and bodies equal its schematic, and its two joins are listed; every own cell equals its
       schematic; layers come from ``sg13g2.lyp`` by name (``decks/rule_decks/common.lvs``);
       the decks bench in ``signoff run`` (``unclassified = 0`` over the own cells and the
       block); each join's marker covers its well (``joined`` case, issue 31); a tie net
       joining both wells gives 2 (``bulk_both`` case)
     - Covered (step 6); bulk-only nets in the switch-level rules come in step 7
   * - DR-27
     - ``signoff extract`` refuses a faulted copy
     - With one PMOS removed from a copy of wo_xnor2tg_1, ``signoff extract`` exits 1 (3 devices
       in the layout, 4 in the schematic) and writes no netlist, so every faulted simulation
       stops before it starts
     - serious
     - A fault that removes a device changes the schematic copy the same way; a simulation of a
       faulted copy first checks its device count
     - ``tests/faults/fa_keeper_removed.patch`` removes MNK from the copy's layout and
       schematic; ``tests/test_fa_bench.py`` counts 13 devices in its extraction before it
       simulates
     - Built for the adder (step 5a); the confirmation runs come in step 7b
   * - DR-28
     - A dropped tap is never 10 um away if the neighbour row's ties count
     - With TAP_TAPCELL_ROW_1_38 left out, wo_xnor2tg_1's PMOS is 16.52 um from a tie of its own
       row but 1.9 um from the neighbour row's tap in the same NWell; the fault re-streamed
       only the GDS while ``decks/tap_distance.py`` reads the DEF
     - serious
     - WO.LU.1 counts only ties of the device's own row; the fault streams the block without
       the named tap
     - The ROW_1 case at 16.52 um by own row; the tap_dropped fault's test names its devices
     - Not built yet, step 8b
   * - DR-29
     - P and PB have no labels, and Magic drops a poly label
     - No P or PB text in wo_fa14tg_1 or any kit cell, so WO.TG.4 over every cell is exit 2 on
       the clean library and on the kit; a label P on poly was left out of Magic's GDS
     - serious
     - WO.TG.4 judges declared pairs only, others not applicable; the adder's P and PB labels
       go on Metal1
     - The clean library and the kit run give exit 0 or 1 with WO.TG.4 not applicable outside
       the adder; the adder's GDS holds both Metal1 labels
     - Not built yet, step 8a
   * - DR-30
     - Leaving pads out unbalances the clean adder's P and PB
     - With channels and poly pads left out, P and PB measure 10.92 and 10.25 um (6.1 %, past
       5 %), while draw.py, by rectangle sides, gave 14.15 against 14.19 um
     - serious
     - A pad counts as the route through it; draw.py and the deck use one measure
     - draw.py and the deck within 0.01 um on the adder; the L-shaped hand case
     - Not built yet, step 8a
   * - DR-31
     - deck_rings passes over no ring
     - No cell, row or block holds a ring, so ``guard_ring`` is 0 over 0 rings, the locked row
       passes and no fault reaches WO.LU.2
     - serious
     - The decks bench also judges the closed-ring cases and prints ``rings_judged``; a fault
       opens one ring by one grid step
     - ``rings_judged`` held at 2 or more by a [[goal]]; the open-ring fault
     - Not built yet, step 8b
   * - DR-32
     - Geometric findings cannot be confirmed in ngspice
     - The PB-lengthened copy's WO.TG.4 finding and the tap-dropped block's WO.LU.1 finding name
       no input state, and the block has no ``signoff extract`` netlist, so they stay
       unconfirmed misses; the PMOS-deleted copy's WO.TG.1 finding names no level
     - serious
     - Simulation confirms WO.TG.2, WO.TG.3 and WO.LAT findings, WO.TG.1 through the degraded
       level its unpaired switch passes; WO.TG.4 and WO.LU.1 rest on their hand checks
     - The confirmation table: WO.TG.2, WO.TG.3 and WO.LAT findings simulated, WO.TG.1 through
       its degraded level, WO.TG.4 and WO.LU.1 by their hand checks
     - Not built yet, step 9
   * - DR-33
     - Sequential characterisation at three corners is past the budget
     - 108 constraint and pulse-width points at about 10 trials each, plus the delay runs, are
       about 1,250 transients a corner: 31 minutes on 2 cores for one flop, against the 12
       minutes allotted to three flops
     - serious
     - Guesses from two finished neighbours in a 15 % bracket, bisection to 2 ps or 2 %, runs
       stopped once Q decides: about 800 transients a corner, 17 minutes for three corners; the
       synchronisers counted before step 12 is filed
     - Trial time on the flop's ``signoff extract`` netlist and the count in ``doc/budget.md``
     - Not built yet, step 10b
   * - DR-34
     - The routed check fails from the day the flop joins the library
     - ``signoff``'s routed check needs every library cell in the block, and registers came only
       in step 13, so ``routed`` fails from step 10a to 13, and the inner-row rule for cells
       wider than 8.04 um has no block to prove it
     - serious
     - A pending row ``wovix:routed:uses/wo_dfrtg_1`` from step 10a, since the clock tree and
       timing need the flop's Liberty, which 10b writes; step 10c adds result registers, a
       wo_buf_2 clock tree, the inner-row rule and setup and hold at three corners
     - A placement case with the flop in the first row refused, and the block's STA
     - Not built yet, step 10c; the pending row comes in step 10a
   * - DR-35
     - RESET_B-to-Q depends on the clock phase
     - With CLK = 1, reset reaches Q through one TG more than with CLK = 0; the kit's own table
       misses ``signoff``'s slowest side state by 9.5 % (typical) for this reason
     - minor
     - RESET_B-to-Q and the RESET_B pulse width taken at CLK = 0 and CLK = 1, the slower kept
     - Both phases in the characteriser's tests
     - Not built yet, step 10b
   * - DR-36
     - D is a pass input
     - D enters the master TG, against the pin policy, so its capacitance and leakage include
       node M and the feedback drain
     - minor
     - D is named in the pin policy's exceptions; its capacitance is taken with CLK = 0
     - D's capacitance against a charge-over-swing run with the TG conducting
     - Not built yet, step 10b
   * - DR-37
     - WO.LU.1's tie definition leaves out the kit's ties
     - Ties count only in wo_tap or declared columns, so no kit TG device has a tie, and a kit
       cell 3.78 um high fits no row of wo_tap
     - minor
     - A library whose cells carry their own ties is judged cell by cell against them; all 84
       kit cells carry both ties across their width (checked in KLayout)
     - The kit run's WO.LU.1 column
     - Not built yet, step 9
   * - DR-38
     - Kit clock gates declare their state by a statetable
     - sg13g2_lgcp_1 and sg13g2_slgcp_1 give their state as a ``statetable`` with an internal
       pin, not an ``ff`` or ``latch`` group, so the mapping skips them or calls them garbled
     - minor
     - The internal pin of a statetable is a state bit
     - Both cells decide with their loop mapped
     - Not built yet, steps 9 and 11


Second review: cases
====================

A second review read the plan once more, after the first design review (DR-1 to DR-11), and
found five cases where a part would fail as planned. The cases were found by reading the plan
and working its numbers by hand. Cases 1, 2, 3 and 5 concern parts that do not exist yet, so
nothing was simulated, placed or run for them. Case 4 also bears on wo_xnor2tg_1, built in
step 1, and was shown by one short simulation of that cell (below). Each case gives the failing
case, where it lands in the plan, why it holds, the rule the part must follow when it is built,
and the row in ``signoff/pending`` that keeps it open until the part and its test exist.


Case 1 (DR-12): cells wider than the gap between fixed taps
-----------------------------------------------------------

The case
   A row cell wider than the free span between two fixed taps cannot be placed in any row.
   The two-stage synchronisers are the cells at risk.

Where it lands
   The tap policy and the wide-cell rule of the template (architecture.md §2), the block
   flow's ``tapcell`` step (§9), WO.LU.1's lone-cell case (§5.3), and the DR-1 row cases.

Why it holds
   With D_tap = 9, ``tapcell`` puts a wo_tap every 18 um in inner rows and every 9 um in the
   first and last rows, plus an endcap at each row end. The review worked the span with a
   tap one site (0.48 um) wide, giving 17.52 um. Our wo_tap is two sites wide (0.96 um, see
   ``lef/wovix.lef``), so the longest free span is shorter:

   - inner rows: 18 - 0.96 = 17.04 um;
   - first and last rows: 9 - 0.96 = 8.04 um.

   These are nominal figures. 18 um is 37.5 sites, so tap positions cannot all fall on the
   18 um pitch; where a gap is rounded to whole sites it may be a site shorter. The placed
   rows of step 2 give the real gaps.

   The plan expects wo_sync2r_1 and wo_rstsync_1 (about 48 devices each) to exceed 16 um and
   to carry their own tie column. A synchroniser of, say, 20 um fits in no row at all, so
   detailed placement of the Release 2 block fails. For the same reason the lone-cell
   WO.LU.1 case, which puts the cell between two wo_tap at the largest pitch, cannot be drawn
   for such a cell. In the first and last rows no cell wider than about 8 um has room.

The rule when built
   Before ``tapcell`` runs, the flow places each wide cell (one that carries its own tie
   column) and fixes it, with a wo_tap abutting each of its ends, and keeps regular taps out
   of its span. Its WO.LU.1 row case in ``tests/cases/`` is built the same way: the wide cell
   with a wo_tap at both ends, not squeezed between taps at the largest pitch. The cell's
   own tie column still holds each of its devices within 10 um of a tie; the end taps serve
   its neighbours. The row case and the Release 2 block must show that no regular tap lands
   inside a wide cell's span.

Pending row
   ``own:case:wide_cell_tap_span`` (steps 12 and 13).


Case 2 (DR-13): a constraint search that never brackets
-------------------------------------------------------

The case
   The constraint search can write a setup or hold time to Liberty that it never bracketed
   between a passing and a failing trial.

Where it lands
   Sequential characterisation and its cost control (architecture.md §6), as adopted for
   design review DR-5.

Why it holds
   Each search starts at its neighbour point's result with a bracket of +-32 ps and takes
   at most 6 bisection steps. The bracket is 64 ps wide and 64 ps / 2^6 = 1 ps, so all six
   steps go into halving; none is left to test the ends or to widen the bracket. The
   constraint tables span slews hundreds of picoseconds apart, and neighbouring points can
   differ by more than 32 ps. Example: the neighbour gives 60 ps and the true setup time is
   140 ps. The bracket is 28..92 ps; every trial in it fails, each step moves towards the
   upper end, and the search ends at 92 ps. Liberty then states a setup time 48 ps shorter
   than the cell needs: optimistic, so STA passes paths that fail. The same search serves
   hold, recovery and removal.

The rule when built
   A search bisects only once it holds one passing and one failing end, each tested by a
   trial. If both ends fail, or both pass, the bracket is widened in the needed direction by
   doubling, at most a counted number of times; if no bracket is found within that count,
   the characterisation fails and writes no value. The number of bisection steps follows
   from the width of the final bracket, so the 1 ps resolution holds. The end trials and
   doublings are counted into the sequential budget of the plan (architecture.md §12) and
   recorded in ``doc/budget.md``. Tests: a point whose true value lies outside the seeded
   bracket on each side, and one where no bracket is found within the count and the run
   fails.

Pending row
   ``own:case:constraint_bracket`` (step 10).


Case 3 (DR-14): constraints taken at the capture cliff
------------------------------------------------------

The case
   Setup and hold are found where the flop only just captures, and there CLK-to-Q is far
   above the CLK-to-Q table that STA uses.

Where it lands
   Sequential characterisation (architecture.md §6): the bisection judges only whether the
   captured value is right.

Why it holds
   Near the cliff the master latch is close to balance when the clock edge comes, and it
   resolves slowly: CLK-to-Q grows by several tau. The search reports the last passing
   point, which is on the cliff. Data arriving at the reported setup time therefore gives a
   late Q, while STA starts the next path with the ordinary CLK-to-Q from the table
   (measured with early, stable data). The lost time appears nowhere in timing. The same
   applies to hold, and to recovery and removal, which use the same search.

The rule when built
   A constraint trial passes only if the captured value is right and CLK-to-Q lies within a
   stated push-out, for example 10 %, of CLK-to-Q with early, stable data at the same slews
   and load. The push-out is one number in the characteriser, named in the Liberty file's
   header comment and in the characterisation report. Tests: a point where the value is
   right but CLK-to-Q is past the push-out must fail the trial.

Pending row
   ``own:case:setup_hold_pushout`` (step 10).


Case 4 (DR-15): leakage read only from the supply
-------------------------------------------------

The case
   Leakage taken as the current of the VDD source misses the current that pass inputs carry.

Where it lands
   The leakage bench and the leak_agree bench (architecture.md §7), leakage per static state
   in combinational characterisation (§6), and the spec rows leak_xnor2, leak_mux2, leak_fa,
   leak_dfr and leak_agree.

Why it holds
   In wo_fa14tg_1 only the keepers touch VDD and VSS; A, B and CI are pass inputs. With
   A = 1, B = 0, CI = 0, leakage flows from input A through off TGs into nets that other
   inputs hold low, so most of it never passes through VDD. The kit-cell full adder it is
   compared with has gate-only inputs, so nearly all its leakage is on VDD. leak_fa then
   compares a part of our current with nearly all of the kit's, and can pass with a leakier
   cell. leak_agree compares the same partial current with an expected sum over all off
   devices, so it can miss states or report false ones. wo_xnor2tg_1, built in this step,
   has pass inputs A and B, so leak_xnor2 and its Liberty ``leakage_power`` (step 3) meet
   the same error. By reading the plan, wo_mux2tg_1 inverts A0, A1 and S on entry, so its
   inputs drive gates only; the rule still applies to it and to every cell, so all are
   measured alike.

The rule when built
   Static power in a state is the sum of V x I over VDD and every input source, each taken
   as the power that source delivers. Leakage current is that power divided by VDD. The
   same definition is used for our cells and the kit's, in Liberty ``leakage_power`` (which
   holds the power itself), in the leakage ratios and on the measured side of leak_agree.
   Test: a state of wo_xnor2tg_1 with current from an input pin, cross-checked by one
   hand-built ``.op`` run.

Shortest run (wo_xnor2tg_1, slow corner)
   ``benches/studies/case4_xnor2_leak_sources.sp``: one ``.op`` per static input state of
   the extracted wo_xnor2tg_1 (``signoff extract``), ss, 1.08 V, 125 C, run with ngspice 45
   on 2026-12-22 while step 1 was built. Currents in nA, delivered by each source:

   ======  =====  ======  ======  =======  ================  ==============  ============
   A B     VDD    A       B       VSS ret  supply only, nW   total, nW       supply share
   ======  =====  ======  ======  =======  ================  ==============  ============
   0 0     0.524  -0.081  -0.306  0.137    0.566             0.566           1.00
   0 1     0.453  -0.311   0.233  0.376    0.490             0.741           0.66
   1 0     0.685   0.371  -0.375  0.681    0.740             1.141           0.65
   1 1     0.530   0.229   0.297  1.056    0.573             1.141           0.50
   ======  =====  ======  ======  =======  ================  ==============  ============

   In three of four states the VDD source shows 50 to 66 % of the static power; in state
   1 1 half of it comes in through the pass inputs. The worst state also moves: by supply
   current it is 1 0, by total static power 1 0 and 1 1 tie. The case holds for the cell
   built in this step. The currents add up by Kirchhoff's law (state 1 1: 0.530 + 0.229 +
   0.297 = 1.056 nA returned by VSS), which checks the signs of the table. Hand check of the
   total at one point: in state 1 1 every driven node is at 1.08 V, so the static power is
   1.08 V x 1.056 nA (the VSS current alone) = 1.141 nW, as the table's sum over the sources
   gives; a factor of 2 or a swapped sign in the sum would show there.

Pending row
   ``own:case:leakage_from_all_sources`` (step 3 for the Liberty of wo_xnor2tg_1, step 14
   for the leakage study and leak_agree).


Case 5 (DR-16): storage loops left undecided
--------------------------------------------

The case
   As planned, the switch-level evaluator leaves the full adder and every master-slave flop
   undecided, so each gives exit 2.

Where it lands
   The switch-level evaluation (architecture.md §5.2): drivers and strengths, the storage
   bits taken from Liberty, and the limits by count; design reviews DR-6 and DR-7.

Why it holds
   The adder: with A = 0, B = 1 and internal nets at X, P has a sure path to 1 and a possible
   path to 0 through a keeper whose gate is PB, still X. Keepers have no lower strength than
   a conducting path, so P stays X, PB stays X in turn, and the fixed point keeps them X.

   The flops: Liberty's ``ff`` group declares one bit, but a master-slave flop has two
   latches. Only the loop traced from the declared node is seeded; the master loop starts at
   X and stays X in the states where it holds. The plan's count for wo_sync2r_1
   (2^3 x 2^4 evaluations) assumes four seeded bits, which are its four latches, not the
   bits its Liberty declares.

   Any net left at X is exit 2 (could not decide), which makes the decks bench fail to run
   for these cells, so no deck row can be judged on them.

The rule when built
   The evaluator finds every storage loop from the netlist, masters included, and seeds each
   at 0 and at 1, within the plan's count limits. Liberty bits are mapped onto the loops
   found: an ``ff`` group onto its master and slave loops, a ``latch`` group onto one. A
   declared bit whose loop is missing, or does not hold both values, stays a WO.LAT.1
   finding, so the latch keeper fault is still caught (DR-6). Cross-coupled keepers get a
   strength below that of a conducting path from an input or a supply, so a sure input path
   decides a net whose keeper's gate is still X. Tests: wo_fa14tg_1 in all 8 states decides
   with no X; wo_dfrtg_1 decides with both latches seeded; a four-latch cell takes 128
   evaluations; the keeper-removed flop still gives a WO.LAT.1 finding.

Pending row
   ``own:case:switch_level_storage_loops`` (step 7 for the adder and the evaluator, step 11
   for the latch rules).
