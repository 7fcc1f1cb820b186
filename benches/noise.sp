basref noise: output noise from 10 Hz to 100 kHz, from .noise (the specification, row output_noise)
* The bandgap's 50 kOhm source resistance is in (the stimulus); its source itself is
* noiseless. Sparse solver (KLU breaks .noise: Tool notes, section 2). Loads: {cload},
* {iload} (R1).
.param cload=500p iload=0
.include ../cells/basref.spice
.include stimulus.inc
Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5 basref
Cl vout 0 {cload}
Il vout 0 dc {iload}
.control
op
let vout_op = v(vout)
alter vbg ac=1
noise v(vout) vbg dec 20 10 100k
setplot noise2
let vn = onoise_total * 1e6
echo "vout_v = $&op1.vout_op"
echo "vn_uvrms = $&vn"
.endc
.end
