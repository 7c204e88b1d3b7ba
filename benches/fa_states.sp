* fa_states: wo_fa14tg_1 through all 8 input states and every single-input transition
* Input states are A B CI as bits; the walk 000 100 000 010 110 010 000 001 101 001 011 111
* 101 111 110 100 101 100 110 111 011 010 011 001 000 is an Euler circuit of the 24 single-input
* transitions, one every 2 ns from 1 ns. benches/fa_states.py reads fa_states.txt.

* Drive A and B from wo_mux2tg_1 and CI from wo_inv_1, the weakest cells the block puts there
VDD vdd 0 {vdd}
VA a_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0 15n 0 15.05n {vdd}
+ 17n {vdd} 17.05n 0 21n 0 21.05n {vdd} 39n {vdd} 39.05n 0)
VB b_in 0 pwl(0 0 5n 0 5.05n {vdd} 11n {vdd} 11.05n 0 19n 0 19.05n {vdd} 23n {vdd} 23.05n 0 25n 0 25.05n {vdd}
+ 29n {vdd} 29.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0)
VCI ci_in 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 27n 0 27.05n {vdd} 31n {vdd} 31.05n 0 33n 0 33.05n {vdd}
+ 37n {vdd} 37.05n 0 41n 0 41.05n {vdd} 43n {vdd} 43.05n 0 47n 0 47.05n {vdd})
XDA a_in 0 0 a vdd 0 wo_mux2tg_1
XDB b_in 0 0 b vdd 0 wo_mux2tg_1
XDCI ci_in ci vdd 0 wo_inv_1
XFA a b ci s co vdd 0 wo_fa14tg_1

* Load S and CO with max_capacitance: a wo_inv_1 input and 1.2 fF of wire (char/cells.toml)
XLS s s_out vdd 0 wo_inv_1
XLCO co co_out vdd 0 wo_inv_1
CWS s 0 1.2f
CWCO co 0 1.2f

.tran 5p 49n 0 5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata fa_states.txt v(a) v(b) v(ci) v(s) v(co)
.endc
.end
