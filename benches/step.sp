basref step: settling after a 0 to 10 uA load step (the specification, row load_step_settling)
* A 10 uA sink steps on in 10 ns at t = 50 us, with {cload} at vout. settle_us is the
* time from the step until VOUT stays within 2 mV of its final value (the value at the
* end, 200 us after the step). Also prints the dip and vout_v (before the step).
.param cload=500p
.include ../cells/basref.spice
.include stimulus.inc
Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5 basref
Cl vout 0 {cload}
Il vout 0 dc 0 pwl(0 0 50u 0 50.01u 10u)
.control
tran 20n 250u
meas tran vbefore find v(vout) at=49u
let vfinal = v(vout)[length(v(vout)) - 1]
let outside = abs(v(vout) - vfinal) gt 2m
let tlast = vecmax(time * outside)
let settle = (tlast - 50u) * 1e6
if settle < 0
  let settle = 0
end
let dip = (vbefore - vecmin(v(vout))) * 1000
echo "vout_v = $&vbefore"
echo "settle_us = $&settle"
echo "dip_mv = $&dip"
.endc
.end
