===================================
Second review of the plan: cases
===================================

A second review read the plan (architecture.md) once more, after the first design review
(DR-1 to DR-11, tracked in ``doc/review.md``), and found five cases where a part would fail
as planned. The cases were found by reading the plan and working its numbers by hand. Cases
1, 2, 3 and 5 concern parts that do not exist yet, so nothing was simulated, placed or run for
them. Case 4 also bears on wo_xnor2tg_1, built in this step, and was shown by one short
simulation of that cell (below). Each case gives the failing case, where it lands in the plan,
why it holds, the rule the part must follow when it is built, and the row in
``signoff/pending`` that keeps it open until the part and its test exist.

Steps are those of the build-out order, the plan (architecture.md §11).

.. contents::
   :local:
   :depth: 1


Case 1 (DR-12): cells wider than the gap between fixed taps
===========================================================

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
=======================================================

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
======================================================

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
=================================================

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
============================================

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
