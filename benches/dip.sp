basref dip: short and partial supply dips (own rows dip_peak, tap_dip_peak, dip_settle, tap_dip_settle; design review, R28, R31)
* =============================================================================
* dip.sp: recovery and peaks after supply dips to 0, 1.0 and 1.2 V
* =============================================================================
* From the running state the supply dips six times in one transient, 160 us apart:
* to 0, 1.0 and 1.2 V, each held 1 us and then 5 us, with 1 us edges. After each
* dip the bench prints the highest VOUT and vtap from the dip's start to the end
* of its window, 150 us after the supply's return (dip_peak_v, tap_dip_peak_v),
* and the time after the supply's return until VOUT stays within 5 mV
* (dip_settle_us) and vtap within 1 mV (tap_dip_settle_us) of their values at the
* window's end. A dip that settles outside 1.2 V +- 50 mV (0.9 V +- 40 mV at
* vtap) prints the whole window, 150 us. The trim pins and en follow the supply
* (stimulus).
.param cload=500p iload=0
.include ../cells/basref.spice
.include stimulus.inc
* From zero the closed loop converges only by gmin stepping, so the plain first
* attempt is skipped. KLU solves in two thirds of Sparse's time; Gear's
* integration, as in the power-down bench, carries the returning supply's edges.
.options noopiter gminfactor=3 klu method=gear

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref
Cl vout 0 {cload}
Ctap vtap 0 2p
Il vout 0 dc {iload}

.control
save vout vtap
let win = 150u
let tol = 5m
let taptol = 1m
let vsup = @vdd[dc]

* dip k starts at 20 us + 160 us k: level, hold (us)
let level = vector(6)
let hold = vector(6)
let level[0] = 0
let hold[0] = 1
let level[1] = 0
let hold[1] = 5
let level[2] = 1.0
let hold[2] = 1
let level[3] = 1.0
let hold[3] = 5
let level[4] = 1.2
let hold[4] = 1
let level[5] = 1.2
let hold[5] = 5

* the supply: each dip 1 us down, its hold, 1 us back
alter @vdd[pwl] = [ 0 $&vsup 20u $&vsup 21u 0 22u 0 23u $&vsup 180u $&vsup 181u 0 186u 0 187u $&vsup 340u $&vsup 341u 1.0 342u 1.0 343u $&vsup 500u $&vsup 501u 1.0 506u 1.0 507u $&vsup 660u $&vsup 661u 1.2 662u 1.2 663u $&vsup 820u $&vsup 821u 1.2 826u 1.2 827u $&vsup ]
tran 50n 980u 0 200n

let k = 0
while k lt 6
  let ts = (20 + 160 * k) * 1e-6
  let tr = ts + (2 + hold[k]) * 1e-6
  let t1 = tr + win - 1u
  meas tran vf find v(vout) at=$&t1
  meas tran tf find v(vtap) at=$&t1
  let inside = (time ge tr) * (time le t1)
  let late = vecmax(time * inside * (abs(v(vout) - vf) gt tol))
  let s = (late - tr) * 1e6
  if s lt 0
    let s = 0
  end
  if abs(vf - 1.2) gt 50m
    let s = win * 1e6
  end
  let late = vecmax(time * inside * (abs(v(vtap) - tf) gt taptol))
  let st = (late - tr) * 1e6
  if st lt 0
    let st = 0
  end
  if abs(tf - 0.9) gt 40m
    let st = win * 1e6
  end
  let event = (time ge ts) * (time le t1)
  let peak = vecmax(v(vout) * event)
  let tpeak = vecmax(v(vtap) * event)
  let lv = level[k]
  let hd = hold[k]
  echo "* dip to $&lv V for $&hd us: VOUT $&vf V, vtap $&tf V, peaks $&peak V, $&tpeak V"
  echo "dip_peak_v = $&peak"
  echo "tap_dip_peak_v = $&tpeak"
  echo "dip_settle_us = $&s"
  echo "tap_dip_settle_us = $&st"
  let k = k + 1
end
.endc
.end
