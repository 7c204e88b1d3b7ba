* Parasitic view beside signoff's extraction: wo_xnor2tg_1, B to Y with A = 0
* Run: make study-pex. It copies either netlist to wo_xnor2tg_1.spice in its own run folder.
.lib cornerMOSlv.lib mos_tt
.include wo_xnor2tg_1.spice
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
VA A 0 0
VB B 0 pulse(0 1.2 100p 20p 20p 1n 2n)
XDUT A B Y VDD VSS wo_xnor2tg_1
* Load of two wo_inv_1 inputs and a little wire
CL Y 0 5f
.control
set num_threads=1
tran 1p 2.2n
* Measure at 50 % of VDD
meas tran fall trig v(B) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
meas tran rise trig v(B) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
let fall_ps = fall * 1e12
let rise_ps = rise * 1e12
echo delay_ps fall $&fall_ps rise $&rise_ps
.endc
.end
