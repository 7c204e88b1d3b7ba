* Test input: a mux and no adder
.subckt wo_mux2tg_1 A0 A1 S X VDD VSS
X0 X S A0 VDD sg13_lv_pmos ad=0.2178p pd=1.32u as=0.1749p ps=1.19u w=0.66u l=0.13u pre_layout=0
X1 X S A1 VSS sg13_lv_nmos ad=0.1386p pd=1.08u as=0.1113p ps=0.95u w=0.42u l=0.13u pre_layout=0
Cw0 A0 S 9.724e-17
.ends
