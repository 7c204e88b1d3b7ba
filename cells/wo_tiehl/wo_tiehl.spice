* wo_tiehl: HI = 1, LO = 0. Schematic written apart from the layout.
* Topology: no gate sits on a rail, so a gate-oxide short or ESD event on a constant input
* never reaches a supply directly. A diode-connected device sets each gate:
*   MND (gate and drain on NG, source VSS) holds NG near VSS, so MPH pulls HI to VDD;
*   MPD (gate and drain on PG, source VDD) holds PG near VDD, so MNL pulls LO to VSS.
* NG and PG carry no current but leakage, so they settle within a few mV of their rails.
* Sizes (sg13_lv devices, L = 0.13 um, 1.2 V): NMOS w = 0.50 um and PMOS w = 0.78 um, as
* wo_xnor2tg_1's devices; one width per diffusion strip.
.subckt wo_tiehl HI LO VDD VSS
XMND NG NG VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPH HI NG VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMPD PG PG VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMNL LO PG VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
