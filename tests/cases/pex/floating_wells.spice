* Test input: an inverter in the form of Magic's R and C extraction, wells left floating
.subckt case_inv A Y VDD VSS
X0 Y.t0 A.t0 VDD.t0 w_n41_328.t0 sg13_lv_pmos w=1.04u l=0.13u
X1 Y.t1 A.t0 VSS.t0 w_n41_n27.t0 sg13_lv_nmos w=0.64u l=0.13u
R0 VSS VSS.t0 9.3
R1 Y Y.t0 6.5
R2 Y Y.t1 8.4
R3 w_n41_n27.n0 w_n41_n27.t0 1856.0
C0 A Y 0.06f
C1 Y 0 0.16f
C2 w_n41_328.t0 0 0.13f
C3 A Y 0
.ends
