basref psrr: supply rejection, closed loop (the specification, rows psrr_100hz, psrr_100khz)
* =============================================================================
* psrr.sp: supply rejection at 100 Hz and 100 kHz
* =============================================================================
* The trim pins follow vdd, as logic on vdd would. Each row sets the loads
* (design review, R1).
.param cload=500p iload=0
.include ../cells/basref.spice
.include stimulus.inc
* From zero the closed loop converges only by gmin stepping, so the plain first
* attempt is skipped. KLU solves in two thirds of Sparse's time.
* The ac analysis solves its own operating point, which keepopinfo keeps (plot
* op1), so no op of its own is run.
.options noopiter gminfactor=3 klu keepopinfo

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref

* loads
Cl vout 0 {cload}
Ctap vtap 0 2p
Il vout 0 dc {iload}

.control
* 1 V of AC on vdd
alter vdd ac=1
ac dec 20 10 1meg
let vout_op = op1.vout
meas ac g100 find vdb(vout) at=100
meas ac g100k find vdb(vout) at=100k
let p100 = -g100
let p100k = -g100k

* figures
echo "vout_v = $&vout_op"
echo "psrr_100hz_db = $&p100"
echo "psrr_100khz_db = $&p100k"
.endc
.end
