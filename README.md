# Wovix

Wovix is a set of KLayout DRC, LVS and QA decks for transmission-gate (TG) cell libraries on
IHP SG13G2 (kit `ihp-sg13g2` under `$PDK_ROOT`), proved on a small library of our own TG cells:
hand-placed Magic layouts on an 8-track template, hand-written schematics, Verilog models,
characterised Liberty and a routed block. The checks a library designer does by eye in KLayout
become decks that run every day.

Built so far (steps 1 to 6): the 8-track template and its SITE, the Magic view scripts,
`wo_inv_1`, `wo_buf_2`, `wo_tiehl`, `wo_xnor2tg_1`, `wo_mux2tg_1` and the 14-transistor adder
`wo_fa14tg_1` (the TG cells), `wo_tap`, `wo_fill_1`, the adder's state and device-count benches,
the characteriser with Liberty of every cell at both corners and Verilog delays, the block flow
with a routed block of the row cells that holds an 8-bit ripple adder, the tap distance of placed
rows, the adder bit beside a kit-cell adder bit, the deck runner `decks/wovix.lvs` with its
extraction and WO.EXT, proved against the kit's CDL on every kit cell (step 6), and the whole
sign-off run in CI. What is not built yet is listed, a row each with its reason, in
`signoff/pending`.

## Set-up

A machine of the `chip` kind: Magic, Netgen, KLayout (with `$PYTHON_EXE`, which has the
`klayout` module), OpenROAD, ngspice, `tclsh` with tcllib, Python 3 with pytest, GNU make, and the kit
under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian and Python packages the
project uses and checks that the rest is there.

## Commands

    make          # every view of every cell (GDS, CDL, extraction with R and C, LEF), cells in
                  # parallel, and the Liberty and Verilog (see Characterisation)
    make block    # the routed block (see below)
    make test     # the template properties of each .mag, `make`, the unit tests (pytest, with
                  # the LEF check and the placed and routed test case), the parasitic views,
                  # `make block`, `make sta`, `make decks`, then the whole
                  # `signoff run signoff/wovix.toml`

| target | what it does |
|---|---|
| `make props` | writes the template properties into the .mag files after a layout edit |
| `make update-lef` | copies the rebuilt LEFs over the committed ones |
| `make liberty` | `signoff extract` of every cell, then `char/` at both corners: `build/lib/*.lib`, `build/verilog/wovix.v` |
| `make update-liberty` | copies the rebuilt Liberty and Verilog over the committed ones |
| `make sta` | times the routed block at both corners with our Liberty (`block/sta.tcl`, after `make block`) |
| `make report-fa-bit` | one adder bit of ours beside one of kit cells at both corners: `reports/fa_bit_comparison.md` (see Adder benches) |
| `make report-kit` | runs `char/` on the kit's sg13g2_inv_1, sg13g2_buf_2, sg13g2_xnor2_1 and sg13g2_mux2_1 and writes `reports/kit_comparison.md` |
| `make check-lef` | every CORE MACRO says SYMMETRY X Y; every signal pin has a Via1 landing on Metal1 tracks 2 to 6; no cell is wider than the plan's width limit (design review DR-20: wo_mux2tg_1 10 sites, wo_fa14tg_1 17) |
| `make check-pex` | every device of `build/pex/*.spice` has its body on a port and `pre_layout=0` |
| `make route-case` | places, routes and fills `tests/cases/place/parity40.v` (80 cells) with the block flow and checks its rows; any routing violation fails |
| `make probe` | the template's DRC probe (`doc/template_probe.md`) |
| `make decks` | the decks on every own cell, each compared with its schematic, then on the routed block (after `make block`); any finding or mismatch fails |
| `make deck-kit` | the decks on every kit cell in one process, compared with the kit's CDL: `reports/deck-extraction-vs-kit.md` |
| `make study-pex` | the parasitic view simulated beside `signoff extract`'s netlist (`cells/README.md`) |

## Sign-off

`signoff` is a tool this project needs: the machine's tested sign-off command. It judges the
kit's DRC, abutment in rows, LVS with Magic and Netgen, parasitic extraction, LEF, originality
against the kit's cells, logic in ngspice, Liberty and arcs, the specification's rows, and the
faults. Its last line is the verdict, and **only a last line `SIGNOFF PASS` is signed off**.
`SIGNOFF OPEN` means that everything that failed is on the pending list; it is not a pass.

The specification is `signoff/wovix.limits.toml`, a locked copy that `signoff run` compares
with the lock; its limits are the specification's, not the project's. The implementation's part
is `signoff/wovix.toml`.

Cells with no logic: `signoff`'s logic check notes that `wo_tap` and `wo_fill_1` have no
output and so no logic to simulate, and its arcs check notes that they and `wo_tiehl` have no
arc; their Liberty cells hold area and leakage only.

## Decks

`decks/wovix.lvs` is the runner, in KLayout's LVS script language; the rule files in
`decks/rule_decks/` are included by it. You run it in batch, with one thread:

    klayout -b -r decks/wovix.lvs -rd input=CELLS.gds -rd topcell=wo_inv_1,wo_buf_2 \
      -rd report=build/decks/report.lyrdb -rd summary=build/decks/summary.txt

| input | what |
|---|---|
| `input` | one GDS, or several joined by commas (a cell name in two files is refused) |
| `topcell` | a cell, a comma list, or `all` (every top cell); all are judged in one process |
| `report`, `summary` | the marker database and the text summary to write |
| `supplies` | the nets an untied well is joined to, default `VDD,VSS` |
| `schematic` | optional: SPICE or CDL files; each judged cell is compared with the subcircuit of its name |
| `netlist` | optional: the extracted netlist, written as SPICE |
| `lyp` | optional: the layer properties, default the kit's `sg13g2.lyp` |

Any other `-rd` name is refused with exit 2, so a misspelt `-rd schematc=` cannot skip the
compare. The folders of `report`, `summary` and `netlist` must exist.

The extraction (`rule_decks/extraction.lvs`) takes every layer by its name in the kit's
`sg13g2.lyp`. It extracts sg13_lv_nmos and sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos under
ThickGateOx, with W and L in um as the kit's CDL writes them, and the antenna diodes dantenna
and dpantenna. Substrate and NWell ties are a class of their own, a source or drain butted
against a tie is joined to it (the silicide), and nets take their names from Metal labels. Our
row cells hold no ties, so an NWell with no tie is joined to the cell's VDD and a substrate
with no tie to its VSS; the summary lists each such join, and its marker covers the well.

The compare is KLayout's netlist compare (parallel devices combined; W, L and a diode's area
and perimeter within half a database unit or 0.0001 um2; `m` multiplies W, area and perimeter).
The comparer pairs pins by topology alone, so the runner then pairs every layout pin with the
schematic pin of the same name: a pin paired under another name (`layout pin A against
schematic pin Y`), a pin on one side only, or a second net under one label is a mismatch. A pin
whose net reaches no device on either side (a fill cell's rails) is paired by its name.

| rule | finding |
|---|---|
| WO.EXT | a gate of no known device (GatPoly over Activ in NWell with no pSD, over pSD outside NWell, or under a marker of a device this deck does not model), Activ of no device or tie, GatPoly over no Activ; the marker sits on the shape |

The summary gives one line per finding, join and compare, a line `cell NAME status S WO.EXT N`
per cell, a `count RULE N` line for every rule that ran (zero included), and `status S` last.
The marker database holds one category per rule; you open it in KLayout's marker browser
(Tools, Marker Browser, File, Open) beside the GDS.

| exit | meaning |
|---|---|
| 0 | clean |
| 1 | findings or compare mismatches |
| 2 | could not run: an unknown `-rd` name, a missing input, file or output folder, a garbled GDS, a schematic that cannot be read, has a line the reader ignores, or lacks a judged cell's subcircuit, a missing top cell, a shape on a layer the kit's `sg13g2.lyp` does not name, an untied well with no supply net to join, a net that is the bulk of both NMOS and PMOS; with several cells, the worst cell's status, and within a cell the worst of its findings |

Every exit-2 cause that does not depend on the extraction is found before any cell is judged.

Results:

| run | result |
|---|---|
| `make deck-kit`, commit fe7a6fc | all 84 kit cells equal the kit's CDL, pins paired by name (`reports/deck-extraction-vs-kit.md`, which `tests/test_deck_kit.py` holds equal to a fresh run); WO.EXT lists the Activ and GatPoly of the four sg13g2_fill cells; 3.75 s on one core (3.62 to 3.81, 3 runs, `taskset -c 7`) |
| `make decks`, commit fe7a6fc | every own cell equals its schematic, pins paired by name; 0 WO.EXT findings on the own cells and the routed block |

The decks bench (`benches/decks.py`, `[[bench]] decks` in `signoff/wovix.toml`) runs the
runner on every library cell's GDS (`build/gds/`) and on the routed block's GDS and prints
`unclassified = N` for the specification's row deck_extraction. A deck run that ends with 2
makes the bench fail, and so does a summary line of a kind it does not know, a garbled line, or a
rule or cell counted twice; each run's old summary and netlist are deleted first. `signoff` needs a command bench to read the netlist it extracts
(`$SIGNOFF_NETLIST`), so the bench also checks that the decks' extraction of wo_fa14tg_1
holds the same MOS widths per model and length as that netlist.

## Cells

| cell | function | devices | size (um) |
|---|---|---|---|
| wo_inv_1 | Y = !A | 2 | 1.44 x 3.36 |
| wo_buf_2 | X = A: an inverter into a 2x inverter (two output fingers of wo_inv_1's devices) | 6 | 2.40 x 3.36 |
| wo_tiehl | HI = 1, LO = 0: each output device's gate set by a diode-connected device, no gate on a rail | 4 | 1.92 x 3.36 |
| wo_xnor2tg_1 | Y = !(A ^ B): local inverter on A, TG passing B while A = 0, an A/AB-powered inverter on B while A = 1, restoring inverter | 8 | 3.84 x 3.36 |
| wo_mux2tg_1 | X = S ? A1 : A0: A0, A1 and S inverted on entry, a TG passing A0B while S = 0 and one passing A1B while S = 1, restoring inverter; every input drives gates only | 12 | 4.32 x 3.36 |
| wo_fa14tg_1 | S = A ^ B ^ CI, CO = AB + CI(A ^ B): a pass XOR/XNOR with cross-coupled keepers gives P = A ^ B and PB; a TG and a P/PB-powered inverter on CI give S; two TGs give CO = P ? CI : A. S and CO are unbuffered; A, B and CI are pass inputs | 14 | 5.28 x 3.36 |
| wo_tap | substrate tie and NWell tie (also the endcap) | 0 | 0.96 x 3.36 |
| wo_fill_1 | rails, NWell and pSD only | 0 | 0.48 x 3.36 |

Row cells hold no ties: `wo_tap` is placed every `D_tap` (template file) by OpenROAD's
`tapcell`. The kit's cells carry their ties in every cell and have no tap cell.

### Area beside the kit

Areas from the `area_um2` figures of `signoff run signoff/wovix.toml` at commit e13316e
(2026-12-22, verdict SIGNOFF OPEN), for wo_buf_2 and wo_tiehl at commit 145a71e, for wo_mux2tg_1
at commit f9e9748, for wo_fa14tg_1 at commit 0e576a4; the kit's from the SIZE lines of its
`sg13g2_stdcell.lef`; the adder bit's from the LEF SIZE lines by `make report-fa-bit` at commit
3b71244 (`reports/fa_bit_comparison.md`). Devices counted in the extracted netlists and the kit's CDL.

| our cell | um2 | devices | kit cell | um2 | devices | ours / kit |
|---|---|---|---|---|---|---|
| wo_inv_1 | 4.838 | 2 | sg13g2_inv_1 (1.44 x 3.78) | 5.443 | 2 | 0.89 |
| wo_buf_2 | 8.064 | 6 | sg13g2_buf_2 (2.40 x 3.78) | 9.072 | 6 (4 CDL lines, two with ng=2) | 0.89 |
| wo_tiehl | 6.451 | 4 | sg13g2_tiehi + sg13g2_tielo (1.92 x 3.78 each) | 14.515 | 8 | 0.44 |
| wo_xnor2tg_1 | 12.902 | 8 | sg13g2_xnor2_1 (3.84 x 3.78) | 14.515 | 10 | 0.89 |
| wo_mux2tg_1 | 14.515 | 12 | sg13g2_mux2_1 (4.80 x 3.78) | 18.144 | 12 | 0.80 |
| wo_fa14tg_1 | 17.741 | 14 | 2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1 (3.84 + 3.84 + 2.88 + 1.44 um wide) | 45.360 | 30 | 0.39 |
| adder bit: wo_fa14tg_1 + 2 x wo_inv_1, its restoring cells | 27.418 | 18 | the same four kit cells | 45.360 | 30 | 0.60 |
| wo_fill_1 | 1.613 | 0 | sg13g2_fill_1 (0.48 x 3.78) | 1.814 | 0 | 0.89 |
| wo_tap | 3.226 | 0 | none: the kit's cells carry their own ties | | | |

The same widths on 8 tracks instead of 9 give 0.89 of the kit's area, and wo_mux2tg_1 is one
site narrower than sg13g2_mux2_1 as well (9 sites against the plan's width aim of 8 and limit of
10, design review DR-20; `cells/README.md` says what set the width). wo_fa14tg_1 takes 11 sites
against the plan's aim of 14 and limit of 17. The kit cells drive S and CO from restoring
stages, while ours are
unbuffered and the block puts a restoring cell after each, so the fair comparison is the adder
bit with those cells included (see Adder benches). A block also pays for
its taps (one 0.96 um wo_tap per 17.28 um of an inner row, about 6 % of the row; in the routed block below, 34 taps take 12 % of the row length of its 9 short rows, whose first and last rows and row ends carry more). Delay, capacitance and leakage
beside the kit's cells are in `reports/kit_comparison.md` (see Characterisation).

This kit version has no `sg13g2_fa_1`, so the standby-leakage study compares `wo_fa14tg_1` with
a full adder built from kit cells instead.

## Characterisation

`char/` (Python driving `ngspice -b`) characterises each cell on the netlist that `signoff
extract` writes (`build/extracted/NAME.spice`, the one that `signoff` simulates), with the
kit's models (`cornerMOSlv.lib`, section `mos_tt` or `mos_ss`) and the kit's `.spiceinit`, at
the specification's two corners. You run it with `make liberty`; `char/cells.toml` gives each
cell's function and table indices.

| output | what |
|---|---|
| `lib/wovix_typ_1p20V_25C.lib` | tt, 1.20 V, 25 C |
| `lib/wovix_slow_1p08V_125C.lib` | ss, 1.08 V, 125 C |
| `verilog/wovix.v` | each cell's model from `cells/NAME/NAME.v` with `specify` delays from the typical Liberty |

All three are generated and committed; `make` rebuilds them in `build/` and `signoff`'s rebuilt
check holds them equal. Units are the kit's: 1 ns, 1 pF, 1 pW, energy in pJ.

The Liberty, the Verilog delays and the adder benches are for typ_1p20V_25C and slow_1p08V_125C
only; no other supply, temperature or process corner is characterised. wo_fa14tg_1's A and B
edges into A = B are finished by the keepers and slow down as temperature falls, so the slow
Liberty does not bound them below 125 C (Adder benches gives the cause).

| figure | how it is measured |
|---|---|
| delay, transition | 7 x 7 tables per arc: input transition by output load, with the indices of the kit cell that `char/cells.toml` names as `like`. The input is a straight ramp whose 20-80 % time is the index; delay from 50 % to 50 %, transition 20-80 % of the output's last edge, which must settle within 2 % of its rail; an output that is not timed carries its min_capacitance |
| unbuffered outputs | wo_fa14tg_1's S and CO: max_capacitance is wo_inv_1's A at that corner (its restoring cell) plus 1.2 fF of wire (`[unbuffered.wo_fa14tg_1]`, design review DR-19; a straight 3.78 um Metal2 run to the restoring cell took 0.86 fF between neighbouring wires in the routed block); its 7 x 3 tables take the kit's transitions and three loads, that input alone (min_capacitance), plus half the wire, plus all of it. Each run lasts at least 1 ns past the ramp, since the keepers finish the swing slowly, with steps of at most 4 ps |
| adder arcs | 18: A, B and CI to S, each in its four side states with `when` (two of each sense) and one `non_unate` arc with the slowest; A, B and CI to CO, one `positive_unate` arc each with the slower of its two side states |
| side states | every side state that lets the pin move the output. Where all have one sense, one arc keeps the slowest state at each table entry; where those states are exactly the ones some literals allow (wo_mux2tg_1's A0 moves X only while !S, A1 only while S), a second arc with the same tables carries those literals as its `when`. Where the senses differ (wo_xnor2tg_1 A and B, wo_mux2tg_1 S), each state gets its own arc with `when` and `sdf_cond`, and a `non_unate` arc without `when` keeps the slowest, as the kit writes `sg13g2_xnor2_1` and the S arc of `sg13g2_mux2_1`. A side state that is missing, repeated, garbled or of the wrong sense fails the run, and so does a leakage list without each input state once |
| pin capacitance | charge the pin's source delivers over the swing, at the 0.0966 ns input transition, outputs at their largest load, in every side state; the largest is kept, for rise and fall. A pass input (wo_xnor2tg_1 A and B, wo_fa14tg_1 A, B and CI) is so measured with its pass path conducting into that load |
| leakage | total static power in each input state, from `.op`: VDD and every input source, since a pass-transistor cell draws part of its leakage through its inputs. `when` names the inputs and outputs; `cell_leakage_power` is the mean of the states |
| internal energy | per output edge, in the convention with which `char/` on sg13g2_inv_1 and sg13g2_buf_2 lies within 10 % of the kit's Liberty: the mean of the energy drawn from VDD and the energy returned to VSS (VDD times its charge), each less its static part before and after the input's 50 % point, less half of C_load x VDD^2. Each edge carries half of the cell's own charging and its own short-circuit energy; rise plus fall is a cycle's supply energy less C_load x VDD^2. Energy that a pass input's driver delivers through the cell is not in it: it is in that pin's capacitance. A pass output's load (wo_fa14tg_1 S and CO) is charged through the cell by an input's driver, not from VDD, so none of its C_load x VDD^2 is taken off; a block's power counts that charge once as the output net's switching power and once more in the driving pin's capacitance, so it overstates it |
| input pin energy | per input edge, in each side state in which the pin's toggle moves no output (wo_mux2tg_1's S while A0 = A1, A0 while S, A1 while !S; no other cell has one): the mean of the energy drawn from VDD and returned to VSS, each less its static part, at each input transition with every output at its smallest load, nothing taken off for a load. One `internal_power` group per state on the input pin, `when` its state, tables `passive_energy_7` by input transition, as the kit writes sg13g2_mux2_1's S. An output moving more than 10 % of VDD in the run, or a state missing, repeated or garbled, fails the run |
| Verilog delays | each arc's `cell_rise` and `cell_fall` read at 0.0966 ns and 0.0234 pF, or at the output's max_capacitance where that is smaller (wo_fa14tg_1) |

One ngspice process runs all points and both input edges of one arc, and one all hold states,
transitions and both edges of one input pin, one thread each, one run folder each (`build/char/`, deleted once read); jobs are spread over the cores. The
restoring input's capacitance is measured first at each corner, since the adder's loads follow it.

The adder in the committed Liberty (`make liberty` at commit be5c5a9):

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| S and CO max_capacitance (fF) | 4.034 | 3.928 |
| A, B, CI capacitance (fF) | 23.86, 19.30, 10.70 | 22.76, 18.65, 10.60 |
| leakage, mean of the 8 states (pW) | 222.8 | 1572 |

A's and B's capacitance holds the charge of P and PB, the keepers' fight and a conducting output;
CI's drives one output through a TG and the P/PB-powered inverter's gates.

`signoff`'s arcs check simulates leakage, pin capacitance and each pin's rise plus fall energy
again; the split of energy between the edges is ours, and `tests/test_char_second.py` holds it:

| test | what it compares |
|---|---|
| edge energy against a periodic run | wo_inv_1's rise and fall energy within 1 % of each half period of a square wave, at the two points where the committed Liberty's edges differ most (slow corner, 2.5074 ns, 0.039 pF: 4.40 %; typical, 0.3294 ns, 0.001 pF: 3.96 %), so swapped edges fail |
| energy against node capacitance | each edge of wo_inv_1 within 0.8 to 1.3 x half of (C_Y + C_AY) x VDD^2, C_Y from an `.ac` run, at the fastest transition and smallest load |
| convention against the kit | `char/` on sg13g2_inv_1 and sg13g2_buf_2 within 10 % of the kit's Liberty on each edge at 0.0966 ns (0.0234 and 0.0468 pF) |
| pass output energy against a periodic run | `tests/test_char_pass_energy.py`: wo_fa14tg_1's A to S energy with B = CI = 0, rise and fall within 5 % of each half period of a square wave on A, S at max_capacitance (typical 0.0966 ns, slow 0.3294 ns); a copy of `char/` that takes half the load's CV^2 off each edge (`tests/faults/char_pass_load_taken.patch`) fails, the copy without it passes |
| input pin energy against a periodic run | `tests/test_char_input_power.py`: wo_mux2tg_1's S rise and fall energy when !A0&!A1 within 1 % of each half period of a square wave on S with A0 = A1 = 0 (typical, 0.0186 ns, X at 0.001 pF); the edges differ by 11 % there, so `tests/faults/char_input_power_swapped.patch`, which swaps them in a copy of `char/`, fails; the copy without it passes |
| planted faults | each other patch `tests/faults/char_*.patch` plants one fault in a copy of `char/`, which characterises wo_inv_1 at the points above: the load taken twice or never, the energy doubled or halved and the first convention fail the node-capacitance comparison; swapped edges, doubled energy and the load taken twice fail the periodic one at both corners; the copy without a patch passes both |

At the point of the kit comparison, the first convention gave wo_inv_1 rise 3.75 fJ and fall
-0.32 fJ beside sg13g2_inv_1's 1.71 and 1.75 fJ; it now gives 1.71 and 1.72 fJ.

`reports/kit_comparison.md` sets our four logic cells beside the kit's at both corners, from
our Liberty, the kit's Liberty, and `char/` run on the kit cells' extracted netlists (which
tells how far our method lies from the kit's own characterisation). In short: at 0.89 of the
area, delays are at or below the kit's; wo_xnor2tg_1's outputs have sharper edges, but its pass
inputs A and B carry more capacitance than sg13g2_xnor2_1's, since a rising A charges the
internal node through MPI and B feeds it through the TG; leakage is below the kit's. Internal
energy is near the kit's for wo_inv_1 and below it for wo_buf_2 and wo_xnor2tg_1, far below on
wo_xnor2tg_1's B falling edge, since B's driver delivers that charge through the TG and pays for
it in B's larger capacitance. Our characteriser on sg13g2_xnor2_1 lies more than 10 % from the
kit's Liberty on B's falling edge at both corners and on both rising edges at the typical one.
wo_mux2tg_1, at 0.80 of sg13g2_mux2_1's area, is within 5 % of its A0 and A1 delays and faster
from S; its inputs carry less capacitance, since each drives one inverter only; its mean leakage
is below the kit's at the typical corner and level with it at the slow one. On sg13g2_mux2_1
our characteriser lies more than 10 % above the kit's Liberty on S's internal energy and on A0
and A1 capacitance, where it keeps the largest side state with the output at its largest load.

## Adder benches

`signoff` runs two benches of `wo_fa14tg_1` on its extracted netlist, as [[bench]] entries in
`signoff/wovix.toml`; `signoff sim signoff/wovix.toml fa_states --corner typ_1p20V_25C` runs one
while you work.

- `benches/fa_states.sp` drives A and B from wo_mux2tg_1 outputs and CI from a wo_inv_1, the
  weakest cells the block puts there, and loads S and CO each with a wo_inv_1 input and 1.2 fF
  of wire (`char/cells.toml`). It walks the 24 single-input transitions between the 8 states
  once each, an edge every 2 ns. `benches/fa_states.py` reads S and CO 1 ns after each input's
  50 % point, never from a settled level (design review DR-18), and prints the figures below.
- `benches/fa_count.py` counts the transistors of the extracted netlist, m x ng for each device;
  a parameter or wiring value that does not read as a number fails it.

| figure | what | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| `settle_mv` | worst distance of S and CO from their rail at the read (the specification allows 50) | 0.006 | 8.844 |
| `states_ok` | states whose S and CO are the adder's at every read | 8 | 8 |
| `cin_cout_ps` | CI to CO, slowest edge over the states where P = 1 | 31.74 | 53.81 |
| `a_s_ps` | A to S, slowest edge | 365.19 | 721.44 |
| `devices` | transistors in the extracted netlist | 14 | 14 |

Figures from `signoff run signoff/wovix.toml` at commit be5c5a9, with 1.2 fF of wire on S and
CO. The slowest A to S edges enter A = B, where a pass device takes P or PB only to a threshold of
its rail and the keepers finish the swing; the other A edges take 285 to 330 ps at the typical
corner (`reports/fa14tg_states.md`), since the pass devices must first overturn the keepers. CI
to CO passes one TG. `make report-fa` writes `reports/fa14tg_states.md`, the level of S and CO
after every edge and each timed edge's delay, at both corners.

The keeper that finishes such an edge is gated by the node left a threshold from its rail (PB
below VDD entering A = B = 1, P above VSS entering A = B = 0), so it works with little
overdrive, and its threshold rises as temperature falls. The A and B edges into A = B therefore
slow down as temperature falls: the slow Liberty does not bound them below 125 C, and the bench
at its 1 ns read fails on slow silicon at 1.08 V and 25 C.

`tests/test_fa_bench.py` checks the bench against simulations of its own:

| test | what it compares |
|---|---|
| CI to CO against `.meas` | `cin_cout_ps` at the typical corner within 3 % of the slowest of four ngspice `.meas` delays on a deck of the test's own, with the same edge and state (CI falling with A = 1, B = 0, both) |
| keeper-removed copy | `tests/faults/fa_keeper_removed.patch` removes MNK from a copy's layout and schematic; the copy extracts with 13 devices and prints `settle_mv` above 50 at both corners. Entering A = B = 1 with P left high, PB sits within 15 % of a hand estimate of VDD less the NMOS threshold with body effect (threshold at 100 nA x W/L from two DC sweeps of one pass device, then V = VDD - Vt(V) with 2 phi_F = 0.6 V), and S trails it |

### The adder bit beside a kit-cell adder bit

`make report-fa-bit` (`benches/fa_bit.py`, decks `benches/fa_bit*.sp`) sets one bit of ours,
wo_fa14tg_1 with a wo_inv_1 restoring cell on S and one on CO, beside one bit of kit cells,
2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1 (this kit has no sg13g2_fa_1), on `signoff
extract` netlists of all six cells, with the same drivers (wo_mux2tg_1 on A and B, wo_inv_1 on
CI) and loads (a wo_inv_1 input and 1.2 fF on each bit output) at both corners (design review
DR-22). It writes `reports/fa_bit_comparison.md`, which gives each figure, its worst edge or
state and the design of the bench. Ours over the kit's, from that report (commit 3b71244):

| ratio, ours / kit | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| area (27.418 / 45.360 um2) | 0.60 | 0.60 |
| CI to CO, worst edge | 0.85 | 0.88 |
| A to S, worst edge | 1.90 | 2.27 |
| leakage, worst state (total static power) | 0.72 | 0.77 |
| leakage, mean of the 8 states | 0.62 | 0.80 |
| energy per input transition, the bit's own VDD | 0.69 | 0.67 |
| energy per input transition, the bit's and its drivers' VDD | 1.18 | 1.17 |

Our bit is smaller and leaks less and its carry is faster; A to S is about twice the kit's, since
the pass devices must first overturn the keepers, and once the drivers' energy is counted (our
pass inputs draw the outputs' charge from them) each transition costs about 17 % more. Our bit's
outputs are inverted (!S, !CO). `tests/test_fa_bit.py` checks the leakage of every state against
a second source: ours within 1 % of the sum of each cell's Liberty leakage_power (char/ runs each
cell alone), where two states swapped or one doubled would miss; the kit's within 15 % of the
same sum over the kit's Liberty.

## Routed block

`block/wo_block.v` (written by `block/gen_block.py`) is an 8-bit equality comparator and an
8-bit ripple adder that use every row cell; `make block` places, routes and fills it, checks its
rows, streams it to GDS and prints each row's worst tap distance. It grows with each later cell
(the plan, §9).

| port | direction | function |
|---|---|---|
| a[7:0], b[7:0], c[7:0] | input | the word a, and the two words that a can be compared with |
| select | input | chooses b (low) or c (high) as the operand (eight wo_mux2tg_1) |
| eq_bits[7:0] | output | a[i] xnor operand[i] (wo_xnor2tg_1, then wo_buf_2) |
| key_bits[7:0] | output | a[i] xnor KEY[i], KEY = 8'hA5 from four wo_tiehl (wo_xnor2tg_1, then wo_buf_2) |
| diff_odd | output | 1 when a and the operand differ in an odd number of bits (a tree of seven wo_xnor2tg_1, then wo_inv_1) |
| carry_in | input | carry into bit 0 |
| sum_n[7:0] | output | ~(a + addend + carry_in): eight wo_fa14tg_1, each A from a wo_buf_2 of a[i], each B from a wo_mux2tg_1 of its own (addend = select ? b : c), each S restored by a wo_inv_1 |
| carry_out | output | carry out of bit 7; each CO passes a restoring wo_inv_1 and a second wo_inv_1 into the next CI |
| VDD, VSS | supply | pins on the TopMetal1 straps |

`tests/test_block_netlist.py` simulates the netlist (Icarus, the cells' Verilog) on all 65,536
pairs of a and b with select low and high, c = b xor 8'h5A (131,072 words), and checks sum_n and
carry_out too, with carry_in = select xor the parity of b, so each (a, addend, carry_in) is tried
once; a copy with one mux's data pins swapped and a copy with a swapped key bit must each fail on
every word, and a copy with bit 4's carry cut on exactly 32,768.

The carry passes two inverters a stage: an alternating-polarity chain would drop one, but its odd
stages need inverted operands, from a driver weaker than the one the adder's bench assumes.

The flow (`block/flow.tcl`, OpenROAD, fixed settings, 2 threads): the kit's technology LEF and
ours, floorplan on WoSite at 50 % utilisation with the template's Metal1/Metal2 tracks, `tapcell`
with wo_tap as tap and endcap at D_tap, pin placement (Metal2/Metal3), global placement, then
each wo_fa14tg_1 set with its restoring wo_inv_1 in the row above (CO) and the row below (S),
each input over its output on one Metal2 track and clear of the straps' via stacks, held there
while detailed placement legalises the rest (an S or CO with any other load fails the flow), a
power grid of Metal1 follow-pins on the rails and TopMetal1 straps, global and
detailed routing on Metal2 to Metal5 (any violation fails), `filler_placement wo_fill_1`, then
DEF and ODB in `build/block/`. `block/stream.py` (KLayout) writes the GDS from the DEF with each
cell's Magic GDS and the kit's layer map, read where it lies.

Results of `make block` and `signoff run signoff/wovix.toml` (routed) at commit be5c5a9 (2026-12-23):

| figure | value |
|---|---|
| die | 53.76 x 53.76 um, 14 rows |
| instances | 777: 100 row cells (25 wo_inv_1, 24 wo_buf_2, 23 wo_xnor2tg_1, 16 wo_mux2tg_1, 8 wo_fa14tg_1, 4 wo_tiehl), 68 wo_tap, 609 wo_fill_1 |
| routing violations | 0 |
| `signoff` routed | PASS: every row cell as now drawn, kit DRC no violation, LVS 698 devices match |
| worst tap distance | 8.500 um (ROW_12), 0 devices past the specification's 10 um |

Timing of the routed block with our Liberty (`make sta`, `block/sta.tcl`): parasitics from
OpenRCX with the platform's `rcx_patterns.rules` (one RC model for both corners), a virtual
clock, input and output delays of 0, inputs driven by wo_buf_2, each output loaded with one
wo_inv_1 input and 2 fF of wire. `block/sta.tcl` writes every pin with a max_capacitance or
max_transition limit to `capacitance.rpt` and counts the rows marked VIOLATED itself, since
OpenSTA's own count passes over slacks within 1 fF, more than the adder's whole wire allowance;
any violation, or an S or CO without a limit, fails. Results with the Liberty of commit 3b71244:

| corner | worst max path | worst min path | endpoints | max_capacitance, max_transition violations | largest S and CO load, against its limit |
|---|---|---|---|---|---|
| typ_1p20V_25C | 1.839 ns, select to sum_n[7] (addend_0, add_0 B to CO, seven carry stages, add_7 CI to S, sum_restore_7) | 0.118 ns, carry_in to sum_n[0] | 26, none unconstrained | 0, 0 | add_6/S 3.693 fF, against 4.034 fF |
| slow_1p08V_125C | 3.139 ns, select to sum_n[7] | 0.194 ns, carry_in to sum_n[0] | 26, none unconstrained | 0, 0 | add_6/S 3.586 fF, against 3.928 fF |

Each S and CO wire is one straight Metal2 run to its restoring cell; the spread of their loads
comes from neighbouring wires, which the router does not hold. With 0.85 fF of wire allowed,
add_6/S broke its limit by 0.008 fF once each adder's A took a wo_buf_2 of its own (commit
6ae1788), so the allowance is now 1.2 fF.

## Folders

| folder | what |
|---|---|
| `template/` | `wovix_template.json`, the only place the template's numbers are typed; the DRC probe |
| `cells/NAME/` | `NAME.mag` (hand-placed layout), `NAME.spice` (schematic), `NAME.v` (model); `draw.py` of wo_mux2tg_1 and wo_fa14tg_1 holds that cell's rectangles and writes its .mag through Magic (`cells/paint.py`) |
| `benches/` | the adder's benches (ngspice deck and Python), the decks bench and the studies' decks |
| `scripts/magic/` | the template procedures (Tcl) and the batch scripts for GDS, CDL, extraction with parasitics, LEF |
| `scripts/` | the template reader and site LEF generator, the LEF merge and check, the parasitic view's body ties, the placed block check, the DEF layout reader that `block/stream.py` and `decks/tap_distance.py` share (Python) |
| `block/` | the block netlist and its generator; the block flow (OpenROAD Tcl): `flow.tcl` runs `place.tcl` (floorplan, taps, placement) and `route.tcl` (power grid, routing, fill), `common.tcl` reads their settings and the template; `stream.py` (KLayout) writes the GDS; `sta.tcl` times it |
| `char/` | the characteriser (Python, ngspice) and `cells.toml`, its set-up of each cell |
| `lib/`, `verilog/` | the generated Liberty of each corner and the Verilog models with delays |
| `reports/` | generated reports: our cells beside the kit's, the adder's states, delays and device count, the adder bit beside a kit-cell adder bit, the deck extraction against the kit's CDL |
| `decks/` | `wovix.lvs`, the deck runner, and `rule_decks/` (KLayout LVS script); `kit_report.py`, the kit report; `tap_distance.py` (KLayout): each placed row's worst distance from a device to a tie of its kind |
| `lef/` | `wovix.lef` (Magic's `lef write` of every cell, merged) and `wovix_site.lef` (SITE WoSite), both generated |
| `signoff/` | the locked specification, the configuration, `pending` |
| `doc/` | template notes and probe report, the design review's table and cases, budget |
| `tests/` | pytest tests; own inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/` |

Built files (GDS, extraction, LEF before it is copied, sign-off logs) stay in `build/`.
