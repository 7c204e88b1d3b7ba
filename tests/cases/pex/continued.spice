* Test input: device lines continued with +
.subckt case_inv A Y VDD VSS
X0 Y A VDD w_1
+ sg13_lv_pmos w=1.04u l=0.13u
X1 Y A VSS w_2 sg13_lv_nmos
+ w=0.64u l=0.13u
.ends
