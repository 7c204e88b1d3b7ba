* Test input: a PMOS with a floating body in a subcircuit with no VDD port
.subckt case_pass A Y VSS
X0 Y VSS A w_1 sg13_lv_pmos w=1.04u l=0.13u
.ends
