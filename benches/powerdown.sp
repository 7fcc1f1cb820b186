basref powerdown: supply current, outputs and wake by the en pin (own rows pd_current, pd_current_corners, pd_outputs, en_settle, en_glitch; design review, R23)
* =============================================================================
* powerdown.sp: power-down and wake by the en pin
* =============================================================================
* With wake=1, one transient: en is low from the start, rises at 20 us, takes a
* 1 us low pulse at 170 us and falls at 321 us for good. Each wake prints the time
* after en rises until VOUT stays within 5 mV (wake_us) and vtap within 1 mV
* (tap_wake_us) of their values at the end of its 150 us window; a wake that settles
* outside 1.2 V +- 50 mV (0.9 V +- 40 mV at vtap) prints the whole window. 100 us
* after en falls it prints |VOUT| and |vtap| (pd_out_mv). With wake=0, en stays low
* and the deck prints the supply current averaged from 100 to 150 us
* (pd_current_na), at the default tolerances. The current is read from the supply
* source, never from an operating point, because a failed one turns silently into
* a transient.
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
Venl enl 0 pwl(0 0 20u 0 20.01u 1 170u 1 170.01u 0 171u 0 171.01u 1 321u 1 321.01u 0)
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
tran 50n 421u 0 200n
* wake from a long power-down, and after the 1 us pulse
let edges = vector(2)
let edges[0] = 20.01u
let edges[1] = 171.01u
let k = 0
while k lt 2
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
  if k eq 0
    echo "* wake from power-down: VOUT $&vf V, vtap $&tf V"
    echo "wake_us = $&s"
    echo "tap_wake_us = $&st"
    echo "vout_v = $&vf"
  else
    echo "* wake after the 1 us pulse: VOUT $&vf V, vtap $&tf V"
    echo "glitch_us = $&s"
    echo "tap_glitch_us = $&st"
  end
  let k = k + 1
end

* power-down
meas tran vpd find v(vout) at=421u
meas tran tpd find v(vtap) at=421u
let pd_vout = abs(vpd) * 1e3
let pd_vtap = abs(tpd) * 1e3
echo "* 100 us after en falls: VOUT $&pd_vout mV, vtap $&pd_vtap mV"
echo "pd_out_mv = $&pd_vout"
echo "pd_out_mv = $&pd_vtap"
end
.endc
.end
