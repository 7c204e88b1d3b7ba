* fa_bit: the two adder bits, included by fa_bit_walk.sp and fa_bit_leak.sp
* Ours: wo_fa14tg_1 with a wo_inv_1 restoring cell on S and on CO, so its outputs are SN and CON.
* Kit: P = sg13g2_xor2_1(A, B), S = sg13g2_xor2_1(P, CI), Y = sg13g2_a22oi_1(A, B, P, CI), CO = sg13g2_inv_1(Y).

* Power each bit from its own source
VBIT_O vbit_o 0 {vdd}
VBIT_K vbit_k 0 {vdd}

* Our bit; S and CO carry the block's wire allowance to their restoring cells
XFA_O a_o b_o ci_o s_o co_o vbit_o 0 wo_fa14tg_1
CWS_O s_o 0 1.2f
CWCO_O co_o 0 1.2f
XRS_O s_o sn_o vbit_o 0 wo_inv_1
XRCO_O co_o con_o vbit_o 0 wo_inv_1

* Kit bit
XP_K p_k a_k b_k vbit_k 0 sg13g2_xor2_1
XS_K s_k p_k ci_k vbit_k 0 sg13g2_xor2_1
XY_K y_k a_k b_k p_k ci_k vbit_k 0 sg13g2_a22oi_1
XCO_K co_k y_k vbit_k 0 sg13g2_inv_1
