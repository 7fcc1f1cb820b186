basref curve: output noise density from .noise
* =============================================================================
* noise-density.sp: output noise density for the datasheet
* =============================================================================
* tools/curves.py adds the models, the subcircuits and each run's conditions,
* and names the folder for the vectors ($curvedir).
* The bandgap source itself is noiseless, its 50 kOhm source resistance is not.
* Keep the Sparse solver, because KLU breaks .noise.
.param cload=500p iload=0
.include ../stimulus.inc

* macro and loads
Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref
Cl   vout 0 {cload}
Ctap vtap 0 2p
Il   vout 0 dc {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let vout_v = v(vout)
wrdata $curvedir/op.dat vout_v

* density and total, 10 Hz to 100 kHz
alter vbg ac=1
noise v(vout) vbg dec 20 10 100k
setplot noise1
let density = onoise_spectrum
wrdata $curvedir/density.dat density
setplot noise2
let total = onoise_total
wrdata $curvedir/total.dat total
.endc
.end
