basref step: settling after a 0 to 10 uA load step (the specification, row load_step_settling)
* =============================================================================
* step.sp: settling after a 10 uA load step
* =============================================================================
.param cload=500p
.include ../cells/basref.spice
.include stimulus.inc
* From zero the closed loop converges only by gmin stepping, so the plain first
* attempt is skipped. KLU solves in two thirds of Sparse's time.
.options noopiter gminfactor=3 klu

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 basref

* loads, 10 uA on in 10 ns at 50 us
Cl vout 0 {cload}
Ctap vtap 0 2p
Il vout 0 dc 0 pwl(0 0 50u 0 50.01u 10u)

.control
tran 20n 250u 0 100n
meas tran vbefore find v(vout) at=49u

* settling time
* VOUT must stay within 2 mV of its value at the end, 200 us after the step.
let vfinal = v(vout)[length(v(vout)) - 1]
let outside = abs(v(vout) - vfinal) gt 2m
let tlast = vecmax(time * outside)
let settle = (tlast - 50u) * 1e6
if settle < 0
  let settle = 0
end

* dip
let dip = (vbefore - vecmin(v(vout))) * 1000

* figures
echo "vout_v = $&vbefore"
echo "settle_us = $&settle"
echo "dip_mv = $&dip"
.endc
.end
