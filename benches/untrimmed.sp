basref untrimmed: VOUT error at mid-code, unloaded (the specification, row untrimmed_in_range)
* =============================================================================
* untrimmed.sp: VOUT error at code 32, unloaded
* =============================================================================
* No load on VOUT (design review, R1). The tap carries its 2 pF gate load.
.include ../cells/basref.spice
.include stimulus.inc
* From zero the closed loop converges only by gmin stepping, so the plain first
* attempt is skipped. KLU solves in two thirds of Sparse's time.
.options noopiter gminfactor=3 klu

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref
Ctap vtap 0 2p

.control
op
let err = (v(vout) - 1.2) * 1000
echo "vout_v = $&v(vout)"
echo "error_mv = $&err"
.endc
.end
