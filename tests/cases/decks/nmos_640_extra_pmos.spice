* Decks bench case: nmos_640 as Magic would extract it, with a PMOS the layout does not hold
.subckt nmos_640 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.32p pd=2.28u as=0.32p ps=2.28u w=0.64u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
.ends
