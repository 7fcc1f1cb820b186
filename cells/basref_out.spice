* basref_out: class-A output stage of basref.  PMOS common source driving
* vout, NMOS current-sink load mirrored from nbias (diode nfet W=2 L=10 at
* Iref = 1 uA), Miller capacitor Cc in series with the nulling resistor Rz
* from vg to vout.
.subckt basref_out vdd vss vg vout nbias
* output device: this kit's pfet_01v8 has |Vth| about 1.0-1.1 V, so at
* W/L=200 its Vsg reaches 1.24 V at ss, -40 C, 180 uA and leaves vg (0.38 V
* at 1.62 V) too little room for the NMOS cascode and sink below it.
* W/L=300 keeps Vsg <= 1.21 V there (vg >= 0.41 V) and >= 0.83 V at ff,
* 125 C, no load, for the PMOS cascode and strong-inversion mirror above vg
* (the two edges of vg's range, R6); gm6 >= 0.83 mS at 66 uA (fp2 at 500 pF
* >= 3.5 fc); Vdsat <= 0.16 V at ss, 125 C, 180 uA against Vsd = 0.42 V;
* L=0.5 for rout (A2 about 40 dB); 10 fingers of 15 um, vdd at both ends
XM6  vout vg    vdd  vdd sky130_fd_pr__pfet_01v8     W=150 L=0.5 ad=21.75 as=26.1 pd=152.9 ps=183.48
* sink: 59 x the nbias diode width at the same L=10: 56 uA at tt (the wide
* device carries more per um than the W=2 diode); 5 fingers of 23.6 um keep
* its diffusion within 13 um of the tap ring (latch-up limit 15 um)
XM7  vout nbias vss  vss sky130_fd_pr__nfet_01v8     W=118 L=10 ad=20.53 as=20.53 pd=143.34 ps=143.34
* nulling resistor: 1.41 um wide res_high_po, Rz = 3.1 kOhm (2.7-3.5 over
* corners) > 1/gm6 (1.2 kOhm at the lowest gm6), so the Miller zero sits
* in the left half plane
XRZ  vg   cz    vss      sky130_fd_pr__res_high_po   w=1.41 l=12.3
* Miller capacitor: 98 x 98 um MIM, 19.3 pF: fc = beta gm1/(2 pi Cc) =
* 72 kHz at tt (gm1 = 17.6 uS at 0.97 uA a side), so that fc stays >= 45 kHz
* at ss, -40 C (Iref 0.57 uA, cap high) and PSRR at 100 Hz >= 50 dB (R4);
* bottom plate (c1) on the stiff vout
XCC  cz   vout                   sky130_fd_pr__cap_mim_m3_1  w=98 l=98
.ends basref_out
