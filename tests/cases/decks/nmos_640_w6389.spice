* Decks bench case: nmos_640 extracted 0.6389 um wide, against the drawn 0.640
.subckt nmos_640 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.32p pd=2.28u as=0.32p ps=2.28u w=0.6389u l=0.13u pre_layout=0
Cw0 A Y 1e-17
.ends
