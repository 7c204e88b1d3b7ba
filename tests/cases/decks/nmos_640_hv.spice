* Decks bench case: nmos_640 as Magic would extract it, with the NMOS of the thick-oxide model
.subckt nmos_640 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.32p pd=2.28u as=0.32p ps=2.28u w=0.64u l=0.13u pre_layout=0
.ends
