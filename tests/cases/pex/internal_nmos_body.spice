* Test input: the NMOS body on an internal node, the PMOS body tied
.subckt case_inv A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.04u l=0.13u pre_layout=0
X1 Y A VSS sub sg13_lv_nmos w=0.64u l=0.13u pre_layout=0
.ends
