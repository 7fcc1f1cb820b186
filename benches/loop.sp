basref loop: loop gain by Tian's probe between fb and inn (the specification, rows open_loop_gain, phase_margin, pm_mismatch)
* =============================================================================
* loop.sp: loop gain and margins by Tian's probe
* =============================================================================
* Each row sets the loads (design review, R1).
.param cload=500p iload=0
.include ../cells/basref.spice
.include stimulus.inc
* From zero the closed loop converges only by gmin stepping, so the plain first
* attempt is skipped. KLU solves in two thirds of Sparse's time.
* An ac analysis solves its own operating point, which keepopinfo keeps (plot
* op1), so no op of its own is run.
.options noopiter gminfactor=3 klu keepopinfo

* macro, loop broken between fb and inn
xbias vdd 0 vbg en enb rdy nbias pbias ncas pcas basref_bias
xcore vdd 0 vbg inn vout nbias pbias ncas pcas rdy enb basref_core
xfb vdd 0 vout fb trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 enb basref_fb

* Tian probe
Vi inn fb dc 0 ac 1
Ii 0 fb dc 0 ac 0

* loads
Cl vout 0 {cload}
Ctap vtap 0 2p
Il vout 0 dc {iload}

.control
* run 1, voltage injection
ac dec 40 0.01 100meg
let v1 = v(fb)

* operating point
setplot op1
let beta_op = v(fb) / v(vout)
let vout_op = v(vout)
setplot ac1

* run 2, current injection
* The probe's sources are altered in place: a reset would expand the netlist again.
alter @vi[acmag]=0
alter @ii[acmag]=1
ac dec 40 0.01 100meg
let i2 = -i(vi)

* return ratio and phase margin
let tl = -(ac1.v1 + i2) / (1 + ac1.v1 + i2)
let tmag = db(tl)
let tph = 180 / pi * cph(tl)
meas ac fc_hz when tmag=0 fall=1
meas ac ph_fc find tph at=fc_hz
let pm = 180 + ph_fc

* The gain margin is taken from the largest |T| at every frequency at or past
* -180 deg, so it also catches a second unity crossing at high frequency. It
* reads 400 dB where the phase never gets there below 100 MHz.
let past = tph le -180
let gm = -vecmax(tmag * past - 400 * (1 - past))

* open-loop gain, T0 over beta (design review, R3)
let t0 = mag(tl[0])
let a0 = 20 * log10(t0 / op1.beta_op)

* figures
echo "vout_v = $&op1.vout_op"
echo "beta = $&op1.beta_op"
echo "a0_db = $&a0"
echo "pm_deg = $&pm"
echo "fc_hz = $&fc_hz"
echo "gm_db = $&gm"
.endc
.end
