# Deck cases

`layouts.py` (KLayout Python, run with `$PYTHON_EXE`) writes the case layouts into a folder
when the tests run (`build/tests/decks/`); no GDS is committed. It takes every layer by its
name in the kit's `sg13g2.lyp`. Each device is drawn with its channel at x to x + 130 nm and its
Activ from y = 600 nm, a contacted Metal1 pad on each side and on its gate, and Metal1 rails
labelled VSS below and VDD above; a pad labelled VSS or VDD is strapped to its rail, so one label
names one net. No case cell holds a tie unless it says so.

| file | cell | what | the deck gives |
|---|---|---|---|
| `widths.gds` | nmos_640, nmos_641, nmos_645 | one NMOS drawn 0.640, 0.641 and 0.645 um wide | against `widths.spice` (0.64 um each): match, mismatch, mismatch |
| `thick_oxide.gds` | thick_oxide | an NMOS and a PMOS under ThickGateOx | sg13_hv_nmos and sg13_hv_pmos; match against `thick_oxide.spice` |
| `gates.gds` | gates_1, gates_2 | an NMOS, then one or two gates in NWell with no pSD | 1 and 2 unclassified gates, exit 1 |
| `alone.gds` | activ_alone, poly_alone | pSD Activ in NWell with no gate; GatPoly over no Activ | one WO.EXT finding each |
| `marked.gds` | psd_gate, marked_gate | a gate over pSD outside NWell; an NMOS under RES.drawing | 1 finding (its source and drain read as a substrate tie); 3 (the gate and its two diffusions) |
| `butted_tie.gds` | butted_tie | a PMOS whose source has no contact and abuts an NWell tie on VDD | the source on VDD, no join |
| `butted_salblock.gds` | butted_salblock | the same under a SalBlock strip across the butted edge, clear of the gate | the source on a net of its own |
| `lengths.gds` | nmos_l130, nmos_l131, nmos_l140, nmos_m2 | one NMOS drawn 0.130, 0.131 and 0.140 um long; one drawn 0.64 um wide | against `lengths.spice`: match, mismatch, mismatch; `w=0.32u m=2` matches |
| `labels.gds` | split_label | one NMOS whose VSS label also names a Metal1 island | against `labels.spice`: mismatch, a second net labelled VSS |
| `diodes.gds` | dantenna_NAME, dpantenna_NAME | antenna diodes of 0.78 x 0.78 um (0.6084 um2, 3.12 um), each with a tie of its well | against `diodes.spice`: a mismatch just past the area or the perimeter tolerance, a match just inside, and with m=2 |
| `markers.gds` | marked_n_MARKER, marked_p_MARKER | an NMOS and a PMOS gate under each marker of `markers.txt`, which a test holds equal to the deck's `FOREIGN_MARKERS` | each gate unclassified, under a marker |
| `joined.gds` | joined | an untied NMOS and PMOS | two joins, each marker at its well's shape |
| `bulk_both.gds` | bulk_both | a substrate tie and an NWell tie in the PMOS's well joined by unlabelled Metal1 | exit 2, one net the bulk of both kinds |
| `no_vss_gate.gds` | no_vss_gate | an untied NMOS with no VSS label and a gate in NWell with no pSD | cell status 2 with one WO.EXT finding |
| `pins_swapped.cdl` | six kit cells | their subcircuits from the kit's CDL, each with an input's and the output's nets exchanged | exit 1, both pins named |
| `mux_swapped.gds` | wo_mux2tg_1 | written from `build/gds/` with the A0 and A1 labels exchanged (`layouts.py --swap-labels`) | against its schematic: exit 1, both pins named |
| `no_vss.gds` | no_vss, clean | an untied NMOS in a cell with no VSS label; a clean NMOS | exit 2 for no_vss, 0 for clean |
| `empty.gds` | empty_cell, clean | a cell with no shapes; a clean NMOS | exit 0, both judged |
| `unnamed_layer.gds` | unnamed_layer | a box on 255/255, which the kit does not name | exit 2 |
| `cells/NAME.gds` | each cell of `gates.gds` and `widths.gds` | one GDS a cell, as the decks bench reads them | |

The SPICE files:

| file | what |
|---|---|
| `widths.spice`, `thick_oxide.spice` | schematics of the compare cases |
| `nmos_640.spice` | nmos_640 as Magic would extract it, for the decks bench's width check |
| `nmos_640_w6409.spice`, `nmos_640_w6411.spice`, `nmos_640_w6389.spice` | the same, 0.6409, 0.6411 and 0.6389 um wide: either side of the bench's 0.001 um, wider and narrower |
| `nmos_640_ng2.spice`, `nmos_640_m2.spice` | the same 0.64 um as two fingers (`w=0.64u ng=2`, w the total as the kit's model takes it) and as `w=0.32u m=2` |
| `nmos_640_extra_pmos.spice`, `nmos_640_no_device.spice`, `nmos_640_hv.spice` | a model on one side only: an extra PMOS, no device, and the thick-oxide model |
| `lengths.spice`, `diodes.spice`, `labels.spice` | schematics of the length, multiplier, diode and split-label cases |
| `summary_good.txt` | a deck summary of each kind of line, which the bench's reader tests change one line at a time |

The stub decks (`stub_*.lvs`) stand in for `decks/wovix.lvs` in the bench tests: a summary with
no count line, a summary whose status differs from the exit status, no summary at all, and a
clean summary with no netlist.
