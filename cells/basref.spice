* basref: the trimmed 1.2 V reference buffer macro (architecture, section 1).
* VOUT = VBG / beta(code): the core's OTA holds fb (the divider tap that the six trim
* pins select) equal to VBG. Three instances, no devices of its own.
* Pins: vdd vss (supply), vbg (0.6 V from the chip's bandgap), vout (1.2 V rail,
* 50-500 pF, 0-100 uA), trim0..trim5 (code = sum trim_i x 2^i, 32 nominal).
.include basref_bias.spice
.include basref_core.spice
.include basref_fb.spice

.subckt basref vdd vss vbg vout trim0 trim1 trim2 trim3 trim4 trim5
xbias vdd vss nbias pbias ncas pcas basref_bias
xcore vdd vss vbg fb vout nbias pbias ncas pcas basref_core
xfb vdd vss vout fb trim0 trim1 trim2 trim3 trim4 trim5 basref_fb
.ends basref
