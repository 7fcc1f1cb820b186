basref noise: output noise from 10 Hz to 100 kHz, from .noise (the specification, row output_noise)
* =============================================================================
* noise.sp: output noise, 10 Hz to 100 kHz
* =============================================================================
* The bandgap's 50 kOhm source resistance is in the stimulus, and its source is
* noiseless. KLU must not be selected, because it breaks .noise (Tool notes,
* section 2). Each row sets the loads (design review, R1).
.param cload=500p iload=0
.include ../cells/basref.spice
.include stimulus.inc

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5 basref

* loads
Cl vout 0 {cload}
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

* figures
echo "vout_v = $&op1.vout_op"
echo "vn_uvrms = $&vn"
.endc
.end
