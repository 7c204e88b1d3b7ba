* Test input: one internal net is the body of both an NMOS and a PMOS
.subckt case_inv A Y VDD VSS
X0 Y A VDD well sg13_lv_pmos w=1.04u l=0.13u
X1 Y A VSS well.t1 sg13_lv_nmos w=0.64u l=0.13u
.ends
