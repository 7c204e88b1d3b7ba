* wo_fa14tg_1 pass input capacitance
* The run folder holds the kit's .spiceinit, whose sourcepath finds the models, the extracted
* netlist, and loads.inc with the loads of S and CO.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include wo_fa14tg_1.spice
.include loads.inc

* A 20-80 % transition of 0.0966 ns is a straight ramp of 0.161 ns.
.param vdd=1.2 ramp={0.0966n/0.6} t0=0.1n
.param most=1 a0=0 a1=0 b0=0 b1=0 ci0=0 ci1=0

VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 pwl(0 {a0} {t0} {a0} {t0+ramp} {a1})
VB B 0 pwl(0 {b0} {t0} {b0} {t0+ramp} {b1})
VCI CI 0 pwl(0 {ci0} {t0} {ci0} {t0+ramp} {ci1})
X1 A B CI S CO VDD VSS wo_fa14tg_1
* Load each output with its max_capacitance (most = 1) or its min_capacitance (most = 0).
CS S 0 {most*s_max+(1-most)*s_min}
CCO CO 0 {most*co_max+(1-most)*co_min}

.control
set num_threads=1
* Ramp A from v0 to v1 in each state u w of B and CI, at each load
foreach most 1 0
  alterparam most=$most
  foreach u 0 1.2
    foreach w 0 1.2
      foreach v0 0 1.2
        let v1 = 1.2 - $v0
        alterparam a0=$v0
        alterparam a1=$&v1
        alterparam b0=$u
        alterparam b1=$u
        alterparam ci0=$w
        alterparam ci1=$w
        reset
        tran 5p 1.3n 0 5p
        meas tran q integ i(va) from=0 to=1.3n
        echo CHARGE $most A $u $w $v0 $&v1 $&q
      end
    end
  end
end
* Ramp CI the same way in each state u w of A and B
foreach most 1 0
  alterparam most=$most
  foreach u 0 1.2
    foreach w 0 1.2
      foreach v0 0 1.2
        let v1 = 1.2 - $v0
        alterparam a0=$u
        alterparam a1=$u
        alterparam b0=$w
        alterparam b1=$w
        alterparam ci0=$v0
        alterparam ci1=$&v1
        reset
        tran 5p 1.3n 0 5p
        meas tran q integ i(vci) from=0 to=1.3n
        echo CHARGE $most CI $u $w $v0 $&v1 $&q
      end
    end
  end
end
.endc
.end
