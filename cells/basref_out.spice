* =============================================================================
* basref_out.spice: class-A output stage, Miller compensation through the cascode
* =============================================================================
.subckt basref_out vdd vss vg fo vout nbias rdy enb

* output device
XM6  vout vg    vdd  vdd sky130_fd_pr__pfet_01v8     W=150 nf=10 L=0.5 ad=21.75  as=26.1   pd=152.9  ps=183.48  $ W/L=300 as 10 fingers: both edges of vg's range (design review, R6)

* current-sink load
XM7  vout nbias vss  vss sky130_fd_pr__nfet_01v8     W=118 nf=5  L=10  ad=20.532 as=20.532 pd=143.34 ps=143.34  $ 59 x the nbias diode: 56 uA at tt

* compensation
* Cc and Rz return vout's current at the OTA's folding node fo, whose cascode
* passes it to vg (a current buffer). vg is then free to follow vdd through M6's
* Cgs and XCX above the crossover, which sets the supply rejection at 100 kHz.
XCC  cz   vout                   sky130_fd_pr__cap_mim_m3_1  w=98 l=98  $ 19.3 pF, bottom plate (c1) on the stiff vout: fc = beta gm1 / (2 pi Cc)
XRZ  cz   fo    vss      sky130_fd_pr__res_high_po   w=1.41 l=12.3      $ 3.1 kOhm, under 1/gm_cas (11 kOhm): left-half-plane zero near 0.6 MHz; longer rings more (R20)

* inner-loop damping
* vg -> M6 -> vout -> Cc -> Rz -> fo -> cascode -> vg is a pole pair with
* Q = Cc sqrt(gm6 (Rz + 1/gm_cas) / (CL C1)), highest at 50 pF.
XCX  vg   vdd                    sky130_fd_pr__cap_mim_m3_1  w=15 l=98  $ 3 pF: C1 0.6 -> 3.6 pF, Q / 2.4; to vdd, so vg keeps the supply

* power-down and release
* rdy low (en low, the bias not yet running, or the supply below its monitor's
* threshold; bias block): vg to vdd turns M6 off. en low also takes vout to vss, so
* the loads see 0 V; the sink is off through nbias. M6 is released from vdd only
* once the OTA is biased and the supply can hold the loop, so the OTA slews vg down
* as at power-on and VOUT can't overshoot (design review, R28). Off while running,
* both switches only leak.
XSVG vg   rdy   vdd  vdd sky130_fd_pr__pfet_01v8     W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ holds vg against Cc's pull through the cascode while vout is pulled down; off, pA into vg
XSVO vout enb   vss  vss sky130_fd_pr__nfet_01v8     W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ a few kOhm on: 500 pF to 10 mV well inside 100 us; off, pA like a load

.ends basref_out
