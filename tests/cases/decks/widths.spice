* Deck compare cases: one NMOS 0.64 um wide, against layouts drawn 0.640, 0.641 and 0.645 um wide
.subckt nmos_640 A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends
.subckt nmos_641 A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends
.subckt nmos_645 A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends
