basref loop: loop gain by Tian's probe between fb and inn (the specification, rows open_loop_gain, phase_margin, pm_mismatch)
* The three leaves wired as in cells/basref.spice, with the loop broken between the
* divider tap fb (driver side, node x) and the OTA's inverting input inn (load side,
* node y) by a Tian probe: Vi in series (v(y) = v(x) + Vi) and Ii injected into x.
* Run 1: Vi = 1 (AC); run 2: Ii = 1 (AC). With i = the current through Vi from x to y,
*   T = -(v1 + i2) / (1 + v1 + i2)
* where v1 = v(x) of run 1 and i2 = i of run 2 (derived for a driver of Thevenin gain -A
* and impedance Zx into a load Zy: T = A Zy/(Zx + Zy), the return ratio).
* beta = v(fb)/v(vout) from the same operating point; a0_db = 20 log10(T0/beta) (R3).
* gm_db, the gain margin, is -|T| in dB at its largest over every frequency where the
* phase of T is at or past -180 deg (400 dB where it never gets there, up to 100 MHz):
* it also catches a second unity crossing at high frequency, which pm_deg can't.
* Prints beta, a0_db, pm_deg, fc_hz, gm_db, vout_v. Loads: {cload}, {iload} (R1).
.param cload=500p iload=0
.include ../cells/basref.spice
.include stimulus.inc
xbias vdd 0 nbias pbias ncas pcas basref_bias
xcore vdd 0 vbg inn vout nbias pbias ncas pcas basref_core
xfb vdd 0 vout fb trim0 trim1 trim2 trim3 trim4 trim5 basref_fb
Vi inn fb dc 0 ac {1 - ii_run}
Ii 0 fb dc 0 ac {ii_run}
.param ii_run=0
Cl vout 0 {cload}
Il vout 0 dc {iload}
.control
op
let beta_op = v(fb) / v(vout)
let vout_op = v(vout)
alterparam ii_run=0
reset
ac dec 40 0.01 100meg
let v1 = v(fb)
alterparam ii_run=1
reset
ac dec 40 0.01 100meg
let i2 = -i(vi)
let tl = -(ac1.v1 + i2) / (1 + ac1.v1 + i2)
let tmag = db(tl)
let tph = 180 / pi * cph(tl)
meas ac fc_hz when tmag=0 fall=1
meas ac ph_fc find tph at=fc_hz
let pm = 180 + ph_fc
let past = tph le -180
let gm = -vecmax(tmag * past - 400 * (1 - past))
let t0 = mag(tl[0])
let a0 = 20 * log10(t0 / op1.beta_op)
echo "vout_v = $&op1.vout_op"
echo "beta = $&op1.beta_op"
echo "a0_db = $&a0"
echo "pm_deg = $&pm"
echo "fc_hz = $&fc_hz"
echo "gm_db = $&gm"
.endc
.end
