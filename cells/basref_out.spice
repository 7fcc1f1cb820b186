* =============================================================================
* basref_out.spice: class-A output stage with Miller compensation
* =============================================================================
.subckt basref_out vdd vss vg vout nbias

* output device
XM6  vout vg    vdd  vdd sky130_fd_pr__pfet_01v8     W=150 L=0.5 ad=21.75 as=26.1 pd=152.9 ps=183.48  $ W/L=300: both edges of vg's range (design review, R6)

* current-sink load
XM7  vout nbias vss  vss sky130_fd_pr__nfet_01v8     W=118 L=10 ad=20.53 as=20.53 pd=143.34 ps=143.34  $ 59 x the nbias diode: 56 uA at tt

* compensation
XRZ  vg   cz    vss      sky130_fd_pr__res_high_po   w=1.41 l=12.3      $ 3.1 kOhm > 1/gm6: zero in the left half plane
XCC  cz   vout                   sky130_fd_pr__cap_mim_m3_1  w=98 l=98  $ 19.3 pF, bottom plate (c1) on the stiff vout

.ends basref_out
