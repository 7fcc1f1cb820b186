basref startup: the macro starts itself (own row startup; design review, R7)
* =============================================================================
* startup.sp: start-up from the dead state, ramps and brown-out
* =============================================================================
* Each case prints settle_us, the time after its event until VOUT stays within
* 5 mV of its value at the end of the window, 150 us after the event. A case
* that settles outside 1.2 V +- 50 mV prints the whole window, 150 us, which
* fails the row. The trim pins follow the supply (stimulus).
.include ../cells/basref.spice
.include stimulus.inc

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5 basref
Cl vout 0 500p

* dead state
* Every bias rail and the beta multiplier's own nodes (cells/basref_bias.spice)
* are off, vg is at vdd and VOUT at 0.
.nodeset v(vout)=0 v(xdut.fb)=0 v(xdut.nbias)=0 v(xdut.ncas)=0 v(xdut.pbias)={vdd} v(xdut.pcas)={vdd}
+ v(xdut.xbias.ng)=0 v(xdut.xbias.ncb)=0 v(xdut.xbias.pg)={vdd} v(xdut.xbias.su)=0
+ v(xdut.xcore.vg)={vdd}

.control
let win = 150u
let tol = 5m

* case 1, operating point from the dead state
op
let vsup = v(vdd)
let vdead = v(vout)
* A nodeset on a node that does not exist is dropped silently, so vg is read
* back here. A renamed core net then gives an ngspice error, which voids the run.
let vgdead = v(xdut.xcore.vg)
tran 50n 150u
let vf = v(vout)[length(v(vout)) - 1]
let tl = vecmax(time * (abs(v(vout) - vf) gt tol))
let s1 = tl * 1e6
if abs(vf - 1.2) gt 50m
  let s1 = win * 1e6
end
echo "* case 1: dead-state operating point gave vout $&op1.vdead V, vg $&op1.vgdead V, settled to $&vf V"
echo "settle_us = $&s1"
echo "vout_v = $&vf"

* case 2, 10 us supply ramp from 0 V, every node at 0 V
alter @vdd[pwl] = [ 0 0 10u $&op1.vsup ]
tran 50n 160u uic
let vf = v(vout)[length(v(vout)) - 1]
let tl = vecmax(time * (abs(v(vout) - vf) gt tol))
let s2 = (tl - 10u) * 1e6
if s2 lt 0
  let s2 = 0
end
if abs(vf - 1.2) gt 50m
  let s2 = win * 1e6
end
echo "* case 2: 10 us ramp settled to $&vf V"
echo "settle_us = $&s2"

* case 3, 1 ms supply ramp from 0 V
* Its displacement current is too small to start a beta multiplier that has no
* start-up.
alter @vdd[pwl] = [ 0 0 1m $&op1.vsup ]
tran 200n 1.15m uic
let vf = v(vout)[length(v(vout)) - 1]
let tl = vecmax(time * (abs(v(vout) - vf) gt tol))
let s3 = (tl - 1m) * 1e6
if s3 lt 0
  let s3 = 0
end
if abs(vf - 1.2) gt 50m
  let s3 = win * 1e6
end
echo "* case 3: 1 ms ramp settled to $&vf V"
echo "settle_us = $&s3"

* case 4, brown-out from the running state
* The supply falls to 0.8 V in 1 us, stays 20 us, and returns in 1 us.
alter @vdd[pwl] = [ 0 $&op1.vsup 20u $&op1.vsup 21u 0.8 41u 0.8 42u $&op1.vsup ]
tran 50n 192u
let vf = v(vout)[length(v(vout)) - 1]
let tl = vecmax(time * (abs(v(vout) - vf) gt tol))
let s4 = (tl - 42u) * 1e6
if s4 lt 0
  let s4 = 0
end
if abs(vf - 1.2) gt 50m
  let s4 = win * 1e6
end
echo "* case 4: brown-out settled to $&vf V"
echo "settle_us = $&s4"
.endc
.end
