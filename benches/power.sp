basref power: quiescent supply power, unloaded (the specification, row quiescent_power)
* =============================================================================
* power.sp: quiescent supply power from a supply ramp
* =============================================================================
* The supply ramps from 0 V with every node at 0 V, so the macro must start
* itself. 50 pF, the least load the specification names, keeps the loop as in
* use. No DC load (design review, R1).
.include ../cells/basref.spice
.include stimulus.inc
* From zero the closed loop converges only by gmin stepping, so the plain first
* attempt is skipped. KLU solves in two thirds of Sparse's time.
.options noopiter gminfactor=3 klu

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref
Cl vout 0 50p
Ctap vtap 0 2p

.control
* corner supply
op
let vsup = v(vdd)

* 10 us ramp, supply current averaged from 300 to 400 us
* The 1 us step cap gives the print step's figures (50 ns, tt) in a tenth of the time.
alter @vdd[pwl] = [ 0 0 10u $&vsup ]
tran 50n 400u 0 1u uic
meas tran iavg avg i(vdd) from=300u to=400u
meas tran vend find v(vout) at=400u
let pq = -iavg * op1.vsup * 1e6
let iq = -iavg * 1e6

* figures
echo "vout_v = $&vend"
echo "iq_ua = $&iq"
echo "pq_uw = $&pq"
.endc
.end
