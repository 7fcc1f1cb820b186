basref psrr: supply rejection, closed loop (the specification, rows psrr_100hz, psrr_100khz)
* AC of 1 V on vdd (the trim pins follow it, as logic on vdd would); PSRR = -20 log10
* |vout/vdd| at 100 Hz and 100 kHz. Loads: {cload}, {iload} (R1).
.param cload=500p iload=0
.include ../cells/basref.spice
.include stimulus.inc
Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5 basref
Cl vout 0 {cload}
Il vout 0 dc {iload}
.control
op
let vout_op = v(vout)
alter vdd ac=1
ac dec 20 10 1meg
meas ac g100 find vdb(vout) at=100
meas ac g100k find vdb(vout) at=100k
let p100 = -g100
let p100k = -g100k
echo "vout_v = $&op1.vout_op"
echo "psrr_100hz_db = $&p100"
echo "psrr_100khz_db = $&p100k"
.endc
.end
