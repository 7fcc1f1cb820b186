basref step: settling and ringing after a 0 to 10 uA load step (the specification, row load_step_settling; own rows step_settling_50p, step_ringing)
* =============================================================================
* step.sp: settling and ringing after a 10 uA load step
* =============================================================================
.param cload=500p
.include ../cells/basref.spice
.include stimulus.inc
* From zero the closed loop converges only by gmin stepping, so the plain first
* attempt is skipped. KLU solves in two thirds of Sparse's time.
.options noopiter gminfactor=3 klu

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref

* loads, 10 uA on in 10 ns at 20 us
Cl vout 0 {cload}
Ctap vtap 0 2p
Il vout 0 dc 0 pwl(0 0 20u 0 20.01u 10u)

.control
save vout

* run 1, settling
tran 20n 60u 0 100n
meas tran vbefore find v(vout) at=19u

* settling time
* VOUT must stay within 2 mV of its value at the end, 40 us after the step.
let vfinal = v(vout)[length(v(vout)) - 1]
let outside = abs(v(vout) - vfinal) gt 2m
let tlast = vecmax(time * outside)
let settle = (tlast - 20u) * 1e6
if settle < 0
  let settle = 0
end

* dip
let dip = (vbefore - vecmin(v(vout))) * 1000

* run 2, ringing
* The same step at 1 us, 4 us after it with steps of at most 5 ns: the inner
* loop (vg, M6, vout, Cc, Rz, fo) rings at 1-5 MHz, 40 steps or more a period.
* A swing is a local maximum of VOUT less the minimum after it, so the slow
* recovery of the dip does not count. The figure is the largest ratio of a swing
* to the one before, over the swings above 2% of the first; 0 if fewer than two.
alter @il[pwl] = [ 0 0 1u 0 1.01u 10u ]
tran 1n 5u 0 5n
let vr = v(vout)
let tr = time
let n = length(vr)
let sw = vector(200) * 0
let ns = 0
let havepk = 0
let pk = 0
let k = 1
while k < n - 1
  if tr[k] > 1.01u
    if (vr[k] > vr[k - 1]) & (vr[k] >= vr[k + 1])
      let pk = vr[k]
      let havepk = 1
    end
    if (vr[k] < vr[k - 1]) & (vr[k] <= vr[k + 1]) & (havepk > 0) & (ns < 200)
      let sw[ns] = pk - vr[k]
      let ns = ns + 1
      let havepk = 0
    end
  end
  let k = k + 1
end
let ring = 0
let j = 1
while j < ns
  if sw[j] > 0.02 * sw[0]
    if sw[j] / sw[j - 1] > ring
      let ring = sw[j] / sw[j - 1]
    end
  end
  let j = j + 1
end
let first_uv = sw[0] * 1e6

* figures
echo "vout_v = $&tran1.vbefore"
echo "settle_us = $&tran1.settle"
echo "dip_mv = $&tran1.dip"
echo "ring_ratio = $&ring"
echo "ring_swings = $&ns"
echo "ring_first_uv = $&first_uv"
.endc
.end
