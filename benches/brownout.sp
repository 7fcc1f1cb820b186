basref brownout: recovery from a supply dip (own rows brownout, tap_brownout, brownout_peak; design review, R7, R31)
* =============================================================================
* brownout.sp: recovery after the supply dips to 0.8 V
* =============================================================================
* From the running state the supply falls to 0.8 V in 1 us, stays 20 us and
* returns in 1 us. The bench prints settle_us, the time after the supply's
* return until VOUT stays within 5 mV of its value at the end of the window,
* 150 us later, and tap_settle_us, the same for vtap within 1 mV at its 2 pF.
* A case that settles outside 1.2 V +- 50 mV (0.9 V +- 40 mV at vtap) prints
* the whole window, 150 us, which fails the row. It also prints the highest VOUT
* and vtap from the dip's start to the window's end (peak_v, tap_peak_v). The trim
* pins follow the supply (stimulus). The settling rows keep the default load, 500
* pF; the peak rows set 50 and 500 pF (design review, R31).
.param cload=500p
.include ../cells/basref.spice
.include stimulus.inc
* From zero the closed loop converges only by gmin stepping, so the plain first
* attempt is skipped. KLU solves in two thirds of Sparse's time.
.options noopiter gminfactor=3 klu

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref
Cl vout 0 {cload}
Ctap vtap 0 2p

.control
save vout vtap
let win = 150u
let tol = 5m
let taptol = 1m

* supply dip, from the operating point at the corner's supply
let vsup = @vdd[dc]
alter @vdd[pwl] = [ 0 $&vsup 20u $&vsup 21u 0.8 41u 0.8 42u $&vsup ]
tran 50n 192u 0 200n

* settling after the supply's return at 42 us
let vf = v(vout)[length(v(vout)) - 1]
let tl = vecmax(time * (abs(v(vout) - vf) gt tol))
let settle = (tl - 42u) * 1e6
if settle lt 0
  let settle = 0
end
if abs(vf - 1.2) gt 50m
  let settle = win * 1e6
end
let tf = v(vtap)[length(v(vtap)) - 1]
let tl = vecmax(time * (abs(v(vtap) - tf) gt taptol))
let tapsettle = (tl - 42u) * 1e6
if tapsettle lt 0
  let tapsettle = 0
end
if abs(tf - 0.9) gt 40m
  let tapsettle = win * 1e6
end

* peaks from the dip's start
let peak = vecmax(v(vout) * (time ge 20u))
let tpeak = vecmax(v(vtap) * (time ge 20u))

* figures
echo "* brown-out to 0.8 V settled to $&vf V, vtap to $&tf V, peaks $&peak V, $&tpeak V"
echo "settle_us = $&settle"
echo "tap_settle_us = $&tapsettle"
echo "vout_v = $&vf"
echo "peak_v = $&peak"
echo "tap_peak_v = $&tpeak"
.endc
.end
