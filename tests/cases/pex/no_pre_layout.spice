* Test input: bodies on the rails, the PMOS without pre_layout=0
.subckt case_inv A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.04u l=0.13u pre_layout=1
X1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u pre_layout=0
.ends
