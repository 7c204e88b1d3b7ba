* Test input: X3 with w=0u
.subckt wo_fa14tg_1 A B CI S CO VDD VSS
X0 P B A VDD sg13_lv_pmos ad=0.33p pd=2.66u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 P A B VDD sg13_lv_pmos ad=0.33p pd=2.66u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 PB B A VSS sg13_lv_nmos ad=0.2112p pd=1.94u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X3 PB A B VSS sg13_lv_nmos ad=0.2112p pd=1.94u as=0.1216p ps=1.02u w=0u l=0.13u pre_layout=0
X4 PB P VDD VDD sg13_lv_pmos ad=0.2508p pd=2.18u as=0.1444p ps=1.14u w=0.76u l=0.13u pre_layout=0
X5 P PB VSS VSS sg13_lv_nmos ad=0.231p pd=2.06u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X6 S PB CI VSS sg13_lv_nmos ad=0.1386p pd=1.08u as=0.1113p ps=0.95u w=0.42u l=0.13u pre_layout=0
X7 S P CI VDD sg13_lv_pmos ad=0.2178p pd=1.32u as=0.1749p ps=1.19u w=0.66u l=0.13u pre_layout=0
X8 S CI P VDD sg13_lv_pmos ad=0.2178p pd=1.32u as=0.1749p ps=1.19u w=0.66u l=0.13u pre_layout=0
X9 S CI PB VSS sg13_lv_nmos ad=0.1386p pd=1.08u as=0.1113p ps=0.95u w=0.42u l=0.13u pre_layout=0
X10 CO P CI VSS sg13_lv_nmos ad=0.1386p pd=1.08u as=0.1113p ps=0.95u w=0.42u l=0.13u pre_layout=0
X11 CO PB CI VDD sg13_lv_pmos ad=0.2178p pd=1.32u as=0.1749p ps=1.19u w=0.66u l=0.13u pre_layout=0
X12 CO PB A VSS sg13_lv_nmos ad=0.1386p pd=1.08u as=0.1113p ps=0.95u w=0.42u l=0.13u
+ pre_layout=0
X13 CO P A VDD sg13_lv_pmos ad=0.2178p pd=1.32u as=0.1749p ps=1.19u w=0.66u l=0.13u pre_layout=0
Cw0 A B 1.1783e-16
Cw1 A VDD 5.677e-17
Cw2 P PB 2.4f
Cw3 CO 0 3.1e-17
Rw0 P.t0 P 12.5
.ends
