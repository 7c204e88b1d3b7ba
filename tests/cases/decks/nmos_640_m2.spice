* Decks bench case: nmos_640 extracted as two parallel devices of 0.32 um (m=2)
.subckt nmos_640 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.32p pd=2.28u as=0.32p ps=2.28u w=0.32u l=0.13u m=2 pre_layout=0
Cw0 A Y 1e-17
.ends
