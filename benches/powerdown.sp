basref powerdown: supply current, outputs and wake by the en pin (own rows pd_current, pd_current_corners, pd_outputs, en_settle, en_glitch, wake_peak; design review, R23, R28, R31)
* =============================================================================
* powerdown.sp: power-down and wake by the en pin
* =============================================================================
* With wake=1, one transient: en is low from the start, rises at 20 us, takes low
* pulses of 0.2, 1 and 10 us, each 150 us after the last rise, and falls for good
* 151 us after the last. Each wake prints the time after en rises until VOUT stays
* within 5 mV (wake_us, then glitch_us after each pulse) and vtap within 1 mV
* (tap_wake_us, tap_glitch_us) of their values at the end of its 150 us window; a
* wake that settles outside 1.2 V +- 50 mV (0.9 V +- 40 mV at vtap) prints the
* whole window. Each wake also prints the highest VOUT and vtap from en's fall (or
* the start) to its window's end (wake_peak_v, tap_wake_peak_v). 100 us after en
* falls it prints |VOUT| and |vtap| (pd_out_mv). With wake=0, en stays low and the
* deck prints the supply current averaged from 100 to 150 us (pd_current_na), at
* the default tolerances. The current is read from the supply source, never from
* an operating point, because a failed one turns silently into a transient.
.param cload=500p iload=0 wake=1
.include ../cells/basref.spice
.include stimulus.inc
* KLU solves in two thirds of Sparse's time. Gear's integration carries the en
* edges at ff, 50 pF, where the trapezoidal rule stopped at a timestep too small.
.options klu method=gear

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 enp basref
Cl vout 0 {cload}
Ctap vtap 0 2p
Il vout 0 dc {iload}

* en sequence
* A CMOS level on the supply with 10 ns edges, through the driver's resistance,
* as the chip's sequencer drives it.
* rises at 20.01, 170.21, 322.01 and 483.01 us; falls for good at 634 us
Venl enl 0 pwl(0 0 20u 0 20.01u 1 170u 1 170.01u 0 170.2u 0 170.21u 1
+ 321u 1 321.01u 0 322u 0 322.01u 1 473u 1 473.01u 0 483u 0 483.01u 1 634u 1 634.01u 0)
Ben enp_driver 0 v = v(vdd) * v(enl) * {wake}
Renp enp_driver enp {rdrv}
Vwake wake 0 dc {wake}

.control
save vout vtap vdd#branch
let full = @vwake[dc]
if full lt 0.5
  tran 1u 150u 0 1u
  meas tran ipd avg vdd#branch from=100u to=150u
  let pd_na = -ipd * 1e9
  echo "* en low from the start"
  echo "pd_current_na = $&pd_na"
else

* From the wake on, the Newton iterations meet the default current tolerance
* (1 pA) at a few nodes only after many attempts, and each step is cut eightfold:
* 45 us took 12 000 iterations. At 100 pA, 1 000; the voltages read here move by
* far less than the rows' tolerances.
option abstol=1e-10
let win = 150u
let tol = 5m
let taptol = 1m
tran 50n 734u 0 200n
* the long wake and the wakes after the 0.2, 1 and 10 us pulses: from en's fall
* (or the start) to each window's end
let falls = vector(4)
let edges = vector(4)
let falls[0] = 0
let edges[0] = 20.01u
let falls[1] = 170u
let edges[1] = 170.21u
let falls[2] = 321u
let edges[2] = 322.01u
let falls[3] = 473u
let edges[3] = 483.01u
let k = 0
while k lt 4
  let t0 = edges[k]
  let t1 = t0 + win - 1u
  meas tran vf find v(vout) at=$&t1
  meas tran tf find v(vtap) at=$&t1
  let inside = (time ge t0) * (time le t1)
  let late = vecmax(time * inside * (abs(v(vout) - vf) gt tol))
  let s = (late - t0) * 1e6
  if s lt 0
    let s = 0
  end
  if abs(vf - 1.2) gt 50m
    let s = win * 1e6
  end
  let late = vecmax(time * inside * (abs(v(vtap) - tf) gt taptol))
  let st = (late - t0) * 1e6
  if st lt 0
    let st = 0
  end
  if abs(tf - 0.9) gt 40m
    let st = win * 1e6
  end
  let event = (time ge falls[k]) * (time le t1)
  let peak = vecmax(v(vout) * event)
  let tpeak = vecmax(v(vtap) * event)
  if k eq 0
    echo "* wake from power-down: VOUT $&vf V, vtap $&tf V, peaks $&peak V, $&tpeak V"
    echo "wake_us = $&s"
    echo "tap_wake_us = $&st"
    echo "vout_v = $&vf"
  else
    let pw = (edges[k] - falls[k] - 0.01u) * 1e6
    echo "* wake after the $&pw us pulse: VOUT $&vf V, vtap $&tf V, peaks $&peak V, $&tpeak V"
    echo "glitch_us = $&s"
    echo "tap_glitch_us = $&st"
  end
  echo "wake_peak_v = $&peak"
  echo "tap_wake_peak_v = $&tpeak"
  let k = k + 1
end

* power-down
meas tran vpd find v(vout) at=734u
meas tran tpd find v(vtap) at=734u
let pd_vout = abs(vpd) * 1e3
let pd_vtap = abs(tpd) * 1e3
echo "* 100 us after en falls: VOUT $&pd_vout mV, vtap $&pd_vtap mV"
echo "pd_out_mv = $&pd_vout"
echo "pd_out_mv = $&pd_vtap"
end
.endc
.end
