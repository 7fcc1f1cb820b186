* =============================================================================
* basref.spice: trimmed 1.2 V reference buffer, top level
* =============================================================================
.include basref_bias.spice
.include basref_core.spice
.include basref_fb.spice

.subckt basref vdd vss vbg vout trim0 trim1 trim2 trim3 trim4 trim5 vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en
xbias vdd vss vbg en enb rdy nbias pbias ncas pcas basref_bias
xcore vdd vss vbg fb vout nbias pbias ncas pcas rdy enb basref_core
xfb vdd vss vout fb trim0 trim1 trim2 trim3 trim4 trim5 vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 enb basref_fb
.ends basref
