basref power: quiescent supply power, unloaded (the specification, row quiescent_power)
* The supply ramps from 0 to {vdd} in 10 us with every node at 0 V (the macro must
* start itself); the supply current is averaged from 300 to 400 us. No DC load (R1);
* 50 pF, the least load the specification names, keeps the loop as in use.
.include ../cells/basref.spice
.include stimulus.inc
Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5 basref
Cl vout 0 50p
.control
op
let vsup = v(vdd)
alter @vdd[pwl] = [ 0 0 10u $&vsup ]
tran 50n 400u uic
meas tran iavg avg i(vdd) from=300u to=400u
meas tran vend find v(vout) at=400u
let pq = -iavg * op1.vsup * 1e6
let iq = -iavg * 1e6
echo "vout_v = $&vend"
echo "iq_ua = $&iq"
echo "pq_uw = $&pq"
.endc
.end
