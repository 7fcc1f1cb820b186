basref noise: output and tap noise from 10 Hz to 100 kHz, from .noise (the specification, row output_noise)
* =============================================================================
* noise.sp: output and tap noise, 10 Hz to 100 kHz
* =============================================================================
* The bandgap's 50 kOhm source resistance is in the stimulus, and its source is
* noiseless. KLU must not be selected, because it breaks .noise (Tool notes,
* section 2). Each row sets the loads (design review, R1).
.param cload=500p iload=0
.include ../cells/basref.spice
.include stimulus.inc
* From zero the closed loop converges only by gmin stepping, so the plain first
* attempt is skipped.
.options noopiter gminfactor=3

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref

* loads
Cl vout 0 {cload}
Ctap vtap 0 2p
Itap 0 vtap dc 0 ac 0
Il vout 0 dc {iload}

.control
* operating point
op
let vout_op = v(vout)

* noise, vbg as the input
alter vbg ac=1
noise v(vout) vbg dec 20 10 100k
setplot noise2
let vn = onoise_total * 1e6

* tap noise
noise v(vtap) vbg dec 20 10 100k
setplot noise4
let tapvn = onoise_total * 1e6

* tap source resistance, 1 A into vtap at 10 Hz
alter vbg ac=0
alter itap ac=1
ac lin 1 10 10
let taprout = mag(v(vtap)) / 1e3

* figures
echo "vout_v = $&op1.vout_op"
echo "vn_uvrms = $&noise2.vn"
echo "tap_vn_uvrms = $&noise4.tapvn"
echo "tap_rout_kohm = $&taprout"
.endc
.end
