basref startup: the macro starts itself (own rows startup, startup_peak; design review, R7, R31)
* =============================================================================
* startup.sp: start-up from the dead state and from supply ramps
* =============================================================================
* Each transient case prints settle_us, the time after its event until VOUT
* stays within 5 mV of its value at the end of the window, 150 us after the
* event, and tap_settle_us, the same for vtap within 1 mV at its 2 pF. A case
* that settles outside 1.2 V +- 50 mV (0.9 V +- 40 mV at vtap) prints the whole
* window, 150 us, which fails the row. Each ramp also prints the highest VOUT and
* vtap over its transient (peak_v, tap_peak_v). The operating point from the dead
* state has no time: it prints dead_start, 1 when the macro runs there. The trim
* pins follow the supply (stimulus). The settling rows keep the default load, 500
* pF; the peak rows set 50 and 500 pF (design review, R31).
.param cload=500p
.include ../cells/basref.spice
.include stimulus.inc
* KLU solves in two thirds of Sparse's time.
.options klu

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref
Cl vout 0 {cload}
Ctap vtap 0 2p

* dead state
* Every bias rail and the beta multiplier's own nodes (cells/basref_bias.spice)
* are off, vg is at vdd and VOUT at 0.
.nodeset v(vout)=0 v(xdut.fb)=0 v(xdut.nbias)=0 v(xdut.ncas)=0 v(xdut.pbias)={vdd} v(xdut.pcas)={vdd}
+ v(xdut.xbias.ng)=0 v(xdut.xbias.ncb)=0 v(xdut.xbias.pg)={vdd} v(xdut.xbias.su)=0
+ v(xdut.xcore.vg)={vdd}

.control
save vout vtap vdd xdut.xcore.vg
let win = 150u
let tol = 5m
let taptol = 1m

* case 1, operating point from the dead state
op
let vsup = v(vdd)
let vdead = v(vout)
* A nodeset on a node that does not exist is dropped silently, so vg is read
* back here. A renamed core net then gives an ngspice error, which voids the run.
let vgdead = v(xdut.xcore.vg)
let started = 0
if abs(vdead - 1.2) lt 50m
  let started = 1
end
echo "* case 1: dead-state operating point gave vout $&vdead V, vg $&vgdead V"
echo "dead_start = $&started"

* case 2, 10 us supply ramp from 0 V, every node at 0 V
alter @vdd[pwl] = [ 0 0 10u $&op1.vsup ]
tran 50n 160u 0 200n uic
let vf = v(vout)[length(v(vout)) - 1]
let tl = vecmax(time * (abs(v(vout) - vf) gt tol))
let s2 = (tl - 10u) * 1e6
if s2 lt 0
  let s2 = 0
end
if abs(vf - 1.2) gt 50m
  let s2 = win * 1e6
end
let tf = v(vtap)[length(v(vtap)) - 1]
let tl = vecmax(time * (abs(v(vtap) - tf) gt taptol))
let t2 = (tl - 10u) * 1e6
if t2 lt 0
  let t2 = 0
end
if abs(tf - 0.9) gt 40m
  let t2 = win * 1e6
end
let peak = vecmax(v(vout))
let tpeak = vecmax(v(vtap))
echo "* case 2: 10 us ramp settled to $&vf V, vtap to $&tf V, peaks $&peak V, $&tpeak V"
echo "settle_us = $&s2"
echo "tap_settle_us = $&t2"
echo "vout_v = $&vf"
echo "peak_v = $&peak"
echo "tap_peak_v = $&tpeak"

* case 3, 1 ms supply ramp from 0 V
* Its displacement current is too small to start a beta multiplier that has no
* start-up.
alter @vdd[pwl] = [ 0 0 1m $&op1.vsup ]
tran 200n 1.15m 0 1u uic
let vf = v(vout)[length(v(vout)) - 1]
let tl = vecmax(time * (abs(v(vout) - vf) gt tol))
let s3 = (tl - 1m) * 1e6
if s3 lt 0
  let s3 = 0
end
if abs(vf - 1.2) gt 50m
  let s3 = win * 1e6
end
let tf = v(vtap)[length(v(vtap)) - 1]
let tl = vecmax(time * (abs(v(vtap) - tf) gt taptol))
let t3 = (tl - 1m) * 1e6
if t3 lt 0
  let t3 = 0
end
if abs(tf - 0.9) gt 40m
  let t3 = win * 1e6
end
let peak = vecmax(v(vout))
let tpeak = vecmax(v(vtap))
echo "* case 3: 1 ms ramp settled to $&vf V, vtap to $&tf V, peaks $&peak V, $&tpeak V"
echo "settle_us = $&s3"
echo "tap_settle_us = $&t3"
echo "vout_v = $&vf"
echo "peak_v = $&peak"
echo "tap_peak_v = $&tpeak"
.endc
.end
