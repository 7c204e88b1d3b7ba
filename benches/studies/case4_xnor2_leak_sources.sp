* Second review, case 4, shortest run: where does the static current of wo_xnor2tg_1 come from?
* Pass inputs (A drives the MPI source, B the TG) can deliver leakage that the supply current
* does not show. One .op per static input state, slow corner (ss, 1.08 V, 125 C), on the netlist
* from `signoff extract signoff/wovix.toml wo_xnor2tg_1` (build/extracted/wo_xnor2tg_1.spice).
* Run: make study-case4 (from the repository root; it runs in build/studies/case4/ with the
* kit's .spiceinit copied there and PDK set).
.lib cornerMOSlv.lib mos_ss
.include ../../build/extracted/wo_xnor2tg_1.spice
.param vdd=1.08
.temp 125
.param va=0 vb=0
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 {va}
VB B 0 {vb}
XDUT A B Y VDD VSS wo_xnor2tg_1
.control
set num_threads=1
foreach st 00 01 10 11
  if $st eq '00'
    alterparam va=0
    alterparam vb=0
  end
  if $st eq '01'
    alterparam va=0
    alterparam vb=1.08
  end
  if $st eq '10'
    alterparam va=1.08
    alterparam vb=0
  end
  if $st eq '11'
    alterparam va=1.08
    alterparam vb=1.08
  end
  reset
  op
  let idd = -i(VDD)*1e9
  let ia = -i(VA)*1e9
  let ib = -i(VB)*1e9
  let iss = i(VSS)*1e9
  let psup = 1.08*idd
  let ptot = 1.08*idd + v(A)*ia + v(B)*ib
  let share = psup/ptot
  echo "state AB=$st delivered_na VDD $&idd A $&ia B $&ib returned_na VSS $&iss"
  echo "state AB=$st supply_only_nw $&psup total_static_nw $&ptot supply_share $&share"
end
quit
.endc
.end
