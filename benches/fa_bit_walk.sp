* fa_bit_walk: both adder bits through the walk of fa_states.sp, each from its own drivers
* Input states are A B CI as bits; the walk 000 100 000 010 110 010 000 001 101 001 011 111
* 101 111 110 100 101 100 110 111 011 010 011 001 000 makes each of the 24 single-input
* transitions once, one every 2 ns from 1 ns. benches/fa_bit.py writes the header (models,
* vdd, netlists, fa_bit.sp) and reads fa_bit_walk.txt.

* Make the input edges once for both bits
VA a_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0 15n 0 15.05n {vdd}
+ 17n {vdd} 17.05n 0 21n 0 21.05n {vdd} 39n {vdd} 39.05n 0)
VB b_in 0 pwl(0 0 5n 0 5.05n {vdd} 11n {vdd} 11.05n 0 19n 0 19.05n {vdd} 23n {vdd} 23.05n 0 25n 0 25.05n {vdd}
+ 29n {vdd} 29.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0)
VCI ci_in 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 27n 0 27.05n {vdd} 31n {vdd} 31.05n 0 33n 0 33.05n {vdd}
+ 37n {vdd} 37.05n 0 41n 0 41.05n {vdd} 43n {vdd} 43.05n 0 47n 0 47.05n {vdd})

* Drive A and B from wo_mux2tg_1 and CI from wo_inv_1, one set per bit on its own supply
VDRV_O vdrv_o 0 {vdd}
VDRV_K vdrv_k 0 {vdd}
XDA_O a_in 0 0 a_o vdrv_o 0 wo_mux2tg_1
XDB_O b_in 0 0 b_o vdrv_o 0 wo_mux2tg_1
XDCI_O ci_in ci_o vdrv_o 0 wo_inv_1
XDA_K a_in 0 0 a_k vdrv_k 0 wo_mux2tg_1
XDB_K b_in 0 0 b_k vdrv_k 0 wo_mux2tg_1
XDCI_K ci_in ci_k vdrv_k 0 wo_inv_1

* Load each bit output with a wo_inv_1 input and 1.2 fF of wire (char/cells.toml), own supplies
VLOAD_O vload_o 0 {vdd}
VLOAD_K vload_k 0 {vdd}
XLS_O sn_o ls_o vload_o 0 wo_inv_1
XLCO_O con_o lco_o vload_o 0 wo_inv_1
CLS_O sn_o 0 1.2f
CLCO_O con_o 0 1.2f
XLS_K s_k ls_k vload_k 0 wo_inv_1
XLCO_K co_k lco_k vload_k 0 wo_inv_1
CLS_K s_k 0 1.2f
CLCO_K co_k 0 1.2f

.tran 5p 49n 0 5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata fa_bit_walk.txt v(a_o) v(b_o) v(ci_o) v(sn_o) v(con_o) v(a_k) v(b_k) v(ci_k) v(s_k) v(co_k)
+ i(vdrv_o) i(vbit_o) i(vdrv_k) i(vbit_k)
.endc
.end
