* fa_bit_leak: both adder bits in each of the 8 input states, from ideal DC sources
* Total static power is V x I of each bit's VDD and of its A, B and CI sources (design review
* DR-15). benches/fa_bit.py writes the header (models, vdd, netlists, fa_bit.sp) and reads
* leak_ABC.txt, one file per state. The outputs drive no load: a load's gate leakage belongs
* to the load, as in the Liberty of each cell.

* Drive each bit's inputs from its own ideal source; bit_* are the state's bits
.param bit_a=0 bit_b=0 bit_ci=0
VA_O a_o 0 {bit_a*vdd}
VB_O b_o 0 {bit_b*vdd}
VCI_O ci_o 0 {bit_ci*vdd}
VA_K a_k 0 {bit_a*vdd}
VB_K b_k 0 {bit_b*vdd}
VCI_K ci_k 0 {bit_ci*vdd}

.control
set num_threads=1
alterparam bit_a=0
alterparam bit_b=0
alterparam bit_ci=0
reset
op
wrdata leak_000.txt i(vbit_o) i(va_o) i(vb_o) i(vci_o) v(sn_o) v(con_o) i(vbit_k) i(va_k) i(vb_k) i(vci_k) v(s_k) v(co_k)
alterparam bit_a=0
alterparam bit_b=0
alterparam bit_ci=1
reset
op
wrdata leak_001.txt i(vbit_o) i(va_o) i(vb_o) i(vci_o) v(sn_o) v(con_o) i(vbit_k) i(va_k) i(vb_k) i(vci_k) v(s_k) v(co_k)
alterparam bit_a=0
alterparam bit_b=1
alterparam bit_ci=0
reset
op
wrdata leak_010.txt i(vbit_o) i(va_o) i(vb_o) i(vci_o) v(sn_o) v(con_o) i(vbit_k) i(va_k) i(vb_k) i(vci_k) v(s_k) v(co_k)
alterparam bit_a=0
alterparam bit_b=1
alterparam bit_ci=1
reset
op
wrdata leak_011.txt i(vbit_o) i(va_o) i(vb_o) i(vci_o) v(sn_o) v(con_o) i(vbit_k) i(va_k) i(vb_k) i(vci_k) v(s_k) v(co_k)
alterparam bit_a=1
alterparam bit_b=0
alterparam bit_ci=0
reset
op
wrdata leak_100.txt i(vbit_o) i(va_o) i(vb_o) i(vci_o) v(sn_o) v(con_o) i(vbit_k) i(va_k) i(vb_k) i(vci_k) v(s_k) v(co_k)
alterparam bit_a=1
alterparam bit_b=0
alterparam bit_ci=1
reset
op
wrdata leak_101.txt i(vbit_o) i(va_o) i(vb_o) i(vci_o) v(sn_o) v(con_o) i(vbit_k) i(va_k) i(vb_k) i(vci_k) v(s_k) v(co_k)
alterparam bit_a=1
alterparam bit_b=1
alterparam bit_ci=0
reset
op
wrdata leak_110.txt i(vbit_o) i(va_o) i(vb_o) i(vci_o) v(sn_o) v(con_o) i(vbit_k) i(va_k) i(vb_k) i(vci_k) v(s_k) v(co_k)
alterparam bit_a=1
alterparam bit_b=1
alterparam bit_ci=1
reset
op
wrdata leak_111.txt i(vbit_o) i(va_o) i(vb_o) i(vci_o) v(sn_o) v(con_o) i(vbit_k) i(va_k) i(vb_k) i(vci_k) v(s_k) v(co_k)
.endc
.end
