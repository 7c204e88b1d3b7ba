* Test input: a subcircuit cut off before .ends
.subckt case_inv A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.04u l=0.13u pre_layout=0
