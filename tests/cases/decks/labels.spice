* Deck compare case: one NMOS, against a layout whose VSS label also names a Metal1 island
.subckt split_label A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends
