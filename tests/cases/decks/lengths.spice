* Deck compare cases: one NMOS 0.13 um long, against layouts drawn 0.130, 0.131 and 0.140 um
* long; and one NMOS written as two of 0.32 um (m=2) against a layout drawn 0.64 um wide
.subckt nmos_l130 A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends
.subckt nmos_l131 A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends
.subckt nmos_l140 A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends
.subckt nmos_m2 A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=2
.ends
