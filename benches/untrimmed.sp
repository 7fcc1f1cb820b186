basref untrimmed: VOUT error at mid-code, unloaded (the specification, row untrimmed_in_range)
* =============================================================================
* untrimmed.sp: VOUT error at code 32, unloaded
* =============================================================================
* No load of any kind (design review, R1).
.include ../cells/basref.spice
.include stimulus.inc

Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5 basref

.control
op
let err = (v(vout) - 1.2) * 1000
echo "vout_v = $&v(vout)"
echo "error_mv = $&err"
.endc
.end
