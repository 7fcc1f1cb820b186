* =============================================================================
* stimulus.inc: supply, bandgap source, enable and trim pins
* =============================================================================
* Each deck writes its own load (design review, R1). signoff sets vdd for every
* corner and row.
.param vdd=1.8 code=32 tapcode=32

* supply and bandgap
Vdd vdd 0 dc {vdd} ac 0 pwl(0 {vdd} 1 {vdd})  $ pwl: benches that ramp the supply alter it
Vbg vbg_src 0 dc 0.6 ac 0                     $ the noise bench sets ac 1 (its input reference)
Rbg vbg_src vbg 50k                           $ the bandgap's source impedance, noisy in .noise

* logic pins
* The chip's logic drives each pin: a CMOS level on vdd through the driver's
* output resistance. The output of the kit's 2x logic buffer (two 0.65 um nfets,
* two 1 um hvt pfets) reads 0.73 kOhm pulling down and 2.1 kOhm pulling up in
* triode at tt, 27 C, so 1 kOhm stands for it.
.param rdrv=1k

* enable, high while running
* The power-down bench drives the macro's en pin from its own source.
Ren vdd en {rdrv}

* trim pins, code and tap code 0 to 63
Et0 trim0_driver 0 vdd 0 {floor(code/1) - 2*floor(code/2)}
Et1 trim1_driver 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
Et2 trim2_driver 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
Et3 trim3_driver 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
Et4 trim4_driver 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
Et5 trim5_driver 0 vdd 0 {floor(code/32) - 2*floor(code/64)}
Rt0 trim0_driver trim0 {rdrv}
Rt1 trim1_driver trim1 {rdrv}
Rt2 trim2_driver trim2 {rdrv}
Rt3 trim3_driver trim3 {rdrv}
Rt4 trim4_driver trim4 {rdrv}
Rt5 trim5_driver trim5 {rdrv}
Ett0 taptrim0_driver 0 vdd 0 {floor(tapcode/1) - 2*floor(tapcode/2)}
Ett1 taptrim1_driver 0 vdd 0 {floor(tapcode/2) - 2*floor(tapcode/4)}
Ett2 taptrim2_driver 0 vdd 0 {floor(tapcode/4) - 2*floor(tapcode/8)}
Ett3 taptrim3_driver 0 vdd 0 {floor(tapcode/8) - 2*floor(tapcode/16)}
Ett4 taptrim4_driver 0 vdd 0 {floor(tapcode/16) - 2*floor(tapcode/32)}
Ett5 taptrim5_driver 0 vdd 0 {floor(tapcode/32) - 2*floor(tapcode/64)}
Rtt0 taptrim0_driver taptrim0 {rdrv}
Rtt1 taptrim1_driver taptrim1 {rdrv}
Rtt2 taptrim2_driver taptrim2 {rdrv}
Rtt3 taptrim3_driver taptrim3 {rdrv}
Rtt4 taptrim4_driver taptrim4 {rdrv}
Rtt5 taptrim5_driver taptrim5 {rdrv}
