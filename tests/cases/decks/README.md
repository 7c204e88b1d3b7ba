# Deck cases

`layouts.py` (KLayout Python, run with `$PYTHON_EXE`) writes the case layouts into a folder
when the tests run (`build/tests/decks/`); no GDS is committed. It takes every layer by its
name in the kit's `sg13g2.lyp`. Each device is drawn with its channel at x to x + 130 nm and its
Activ from y = 600 nm, a contacted Metal1 pad on each side and on its gate, and Metal1 rails
labelled VSS below and VDD above; no case cell holds a tie unless it says so.

| file | cell | what | the deck gives |
|---|---|---|---|
| `widths.gds` | nmos_640, nmos_641, nmos_645 | one NMOS drawn 0.640, 0.641 and 0.645 um wide | against `widths.spice` (0.64 um each): match, mismatch, mismatch |
| `thick_oxide.gds` | thick_oxide | an NMOS and a PMOS under ThickGateOx | sg13_hv_nmos and sg13_hv_pmos; match against `thick_oxide.spice` |
| `gates.gds` | gates_1, gates_2 | an NMOS, then one or two gates in NWell with no pSD | 1 and 2 unclassified gates, exit 1 |
| `alone.gds` | activ_alone, poly_alone | pSD Activ in NWell with no gate; GatPoly over no Activ | one WO.EXT finding each |
| `marked.gds` | psd_gate, marked_gate | a gate over pSD outside NWell; an NMOS under RES.drawing | 1 finding (its source and drain read as a substrate tie); 3 (the gate and its two diffusions) |
| `butted_tie.gds` | butted_tie | a PMOS whose source has no contact and abuts an NWell tie on VDD | the source on VDD, no join |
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

The stub decks (`stub_*.lvs`) stand in for `decks/wovix.lvs` in the bench tests: a summary with
no count line, a summary whose status differs from the exit status, and no summary at all.
