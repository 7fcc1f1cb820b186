* basref_bias: weak-inversion beta-multiplier current reference with start-up,
* and the bias voltages of the basref OTA (nbias, pbias, ncas, pcas).
*
* Iref = n UT ln(K) / R1 with K = 8 and R1 about 85 kOhm: 0.79 uA at tt, 27 C
* (0.57 uA at ss, -40 C to 1.14 uA at ff, 125 C; about 2 %/V against vdd).
* A pair device of the OTA in weak inversion then has gm = Iref / (n UT) =
* ln(K) / R1: the loop crossover follows 1/R1 and not temperature (R4).
*
* Outputs (contract with basref_ota / basref_out):
*   nbias  gate = drain of a diode nfet_01v8 W=2 L=10 carrying Iref
*   pbias  gate = drain of a diode pfet_01v8 W=4 L=4 (source on vdd) carrying Iref
*   ncas   gate of the OTA's NMOS cascodes (nfet W=6 L=1, about 3.9 Iref) stacked
*          on the folding sinks (nfet W=9 L=10 at nbias, about 5.2 Iref): sink
*          Vds - Vdsat about 100-190 mV over corners, 1.62-1.98 V and -40..125 C
*   pcas   gate of the OTA's PMOS cascodes (pfet_01v8_lvt W=24 L=1, about 3.9
*          Iref) under the mirror devices (pfet_01v8_lvt W=12 L=16)
*
* Start-up (R7): XMS3 pulls the mirror gate pg low only while node su is high.
* su is pulled up by the long XMS1 only while ncas is low (no bias current),
* and pulled to vss by XMS2 as soon as the multiplier carries current. Once
* running, XMS3 is off and XMS1 is below threshold (Vsg = vdd - ncas, at most
* about 1.0 V): subthreshold current only (nA at 1.98 V, 125 C). The
* zero-current state is no DC solution.

.subckt basref_bias vdd vss nbias pbias ncas pcas

*** beta multiplier core: K = 8, weak inversion (W/L = 20 per unit at 1 uA)
XM1  ng  ng  vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
*   unit device; W/L = 20 keeps it in weak inversion at 1 uA; WL = 80 um2 for Iref spread
XM2  nx2 ng  ns  vss sky130_fd_pr__nfet_01v8 W=320 L=2 ad=92.8 as=92.8 pd=640.6 ps=640.6
*   K = 8 units of XM1 (drawn as 8 fingers around XM1, common centroid)
XR1  ns  vss vss sky130_fd_pr__res_high_po w=0.69 l=180
*   I R1 = n UT ln 8 = 67 mV at 0.79 uA (n = 1.25); w = 0.69 layout width, serpentine.
*   l = 180, not 142 (1.0 uA): resistors at their low corner raise every bias
*   current by 34%, and at ss, 1.62 V, 125 C the 1.0 uA design left the OTA's
*   NMOS cascodes in triode (design notes, crossings)
*** NMOS cascodes: hold XM2's drain at XM1's (its drain-induced current gain
*** otherwise gives 9 %/V of Iref against vdd; 2 %/V with them)
XMC1 ncb ncb ng  vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
*   diode on top of the XM1 diode: ncb = Vgs(XM1) + Vgs(XMC1)
XMC2 pg  ncb nx2 vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
*   same size and current as XMC1, so XM2's drain sits at XM1's drain
*** PMOS 1:1 mirror closing the loop (lvt for the 1.62 V, ss, -40 C headroom)
XM3  pg  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   strong inversion (Vov ~ 0.25 V) for matching; L = 8 for output resistance
XM4  ncb pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   matched to XM3, separate instance

*** nbias: the core's NMOS mirror reference
XM5  nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   copies Iref into the nbias diode
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   contract: diode W=2 L=10 at Iref (the OTA's W=9 L=10 sinks mirror it)

*** pbias: the core's PMOS mirror reference
XM6  pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   sinks Iref, copy of XMNB
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   contract: diode W=4 L=4 at Iref (the OTA's tail W=12 L=4 mirrors it)

*** ncas replica (Sooch bias): ncas = Vgs(cascode replica) + Vds(XMNT)
*** XMNC runs at the OTA cascode's current density, so the OTA cascode's source
*** (the folding node) sits at XMNT's drain: sink Vds = Vds(XMNT).
XM7  ncas pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   Iref into the replica
XMNC ncas ncas nxc vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   replica of the OTA cascode (W=6 L=1 at about 3.9 Iref; first sized for
*   W=4 at 2 Iref): near the cascodes' current density
XMNT nxc ncas vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*   gate at ncas, so it runs near triode at Vds = sink Vdsat + 100..190 mV
*   (W/L sets the margin; L = 9 sets its temperature slope)

*** pcas replica (Sooch bias): pcas = vdd - Vsd(XMPT) - Vsg(cascode replica)
XM8  pcas nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   sinks Iref, copy of XMNB
XMPC pcas pcas pxc vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   replica of the OTA's lvt cascode (W=24 L=1 at about 3.9 Iref): a third
*   of its width at Iref, near its current density
XMPT pxc pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*   gate at pcas, lvt like the OTA's mirror (lvt W=12 L=16): its Vsd sets the
*   mirror's Vsd, about 100 mV above the mirror's Vdsat at ff, 125 C, where
*   the mirror and the cascode above vg share only about 0.19 V (R6)

*** start-up
XMS1 su  ncas vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*   weak pull-up, on only while ncas is low (dead state); ncas = 0.95-1.16 V
*   once running (rising with temperature as its threshold falls) keeps Vsg
*   below threshold at 1.98 V
XMS2 su  ng  vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   copy of XM1 at 1/5 size: can sink ~200 nA once running, far above XMS1
XMS3 pg  su  vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   injector: pulls pg low in the dead state, off (su ~ 0) once running

.ends basref_bias
