basref fb: mid-code ratios of the divider alone (rows fb_ratio, tap_ratio)
* =============================================================================
* fb.sp: mid-code ratios of the divider and the 0.9 V tap
* =============================================================================
* The top is driven at 1.2 V, so the figures are the string's own ratios. The
* pins come from stimulus.inc at code and tap code 32, and enb is held low.
.include stimulus.inc
* The default gmin of 1e-12 S across every junction reads the ratio 27 to 37 ppm
* high, so it is taken down to the leakage's own scale.
.options reltol=1e-5 gmin=1e-15

xfb vdd 0 top fb trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 enb basref_fb
Vtop top 0 dc 1.2
Renb enb 0 {rdrv}
Ctap vtap 0 2p

.control
op
let fb_ppm = (v(fb) / v(top) / 0.5 - 1) * 1e6
let tap_ppm = (v(vtap) / v(top) / 0.75 - 1) * 1e6
echo "fb_ratio_ppm = $&fb_ppm"
echo "tap_ratio_ppm = $&tap_ppm"
.endc
.end
