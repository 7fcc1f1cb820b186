* basref_ota: PMOS-input folded-cascode OTA, the first stage of basref.
* inp takes VBG (0.600 V), inn the feedback; inn above inp raises vg, so the
* PMOS output stage closes a negative loop.  Bias from basref_bias:
* nbias = diode nfet W=2 L=10 at Iref = 0.79 uA, pbias = diode pfet W=4 L=4 at
* Iref, ncas/pcas = wide-swing cascode gates (sinks and mirror 100-200 mV
* above Vdsat; at ff, 125 C the mirror nearer 100 mV, see XM7).
* Currents at tt, 27 C (Iref = 0.79 uA): tail 1.94 uA, sinks 4.08 uA each (so
* a branch keeps >= 2.1 uA when the pair is fully switched), cascode branches
* 3.11 uA each: 8.2 uA from vdd in all. The OTA is sized 1.5 x the plan's
* 2 uA tail at the same current densities (same voltages): its noise, led by
* the sinks' flicker, scales as 1/sqrt(1.5) (output_noise row).
* Nodes: ts tail/pair sources, fd/fo folding nodes (diode/output side),
* md mirror gates (diode-side cascode drains), pd/po mirror drains.
.subckt basref_ota vdd vss inp inn vg nbias pbias ncas pcas
* tail: 3 x the pbias diode at the same L=4; 1.94 uA at tt (the diode runs
* at Vsd = 1.2 V, the tail at 0.4-1.0 V); Vsd - Vdsat >= 0.27 V at ss, 1.62 V;
* drawn as 2 fingers of 6 um, ts in the middle
XMT  ts   pbias vdd  vdd sky130_fd_pr__pfet_01v8     W=12 L=4 ad=1.74 as=3.48 pd=12.58 ps=25.16
* input pair: lvt for headroom at 0.6 V common mode (ss, 1.62 V, -40 C);
* W/L=30 keeps 0.97 uA near weak inversion (gm1 = 17.6 uS at tt); 120 um2 a
* device gives 1.0 mV sigma (A_vt 10.9 mV.um), 1.4 mV for the pair; body on
* the common source in its own well, so no body effect eats tail headroom;
* drawn as 8 fingers of 7.5 um each, ABBA over BAAB in two-finger units with
* a dummy at each row end, every strip shared (areas below)
XM1  fo   inp   ts   ts  sky130_fd_pr__pfet_01v8_lvt W=60 L=2 ad=8.7 as=8.7 pd=62.32 ps=62.32
XM2  fd   inn   ts   ts  sky130_fd_pr__pfet_01v8_lvt W=60 L=2 ad=8.7 as=8.7 pd=62.32 ps=62.32
* folding sinks: 4.5 x the nbias diode (4.08 uA each); 90 um2 each keeps
* their input-referred offset and its drift small (R11); W/L = 0.9 keeps
* gm_s (41 uS at tt) near 2 gm1: the sinks' flicker sets the output noise;
* interdigitated fd-A-vss-B-fo-B-vss-A-fd, 2 fingers of 4.5 um each
XM3  fd   nbias vss  vss sky130_fd_pr__nfet_01v8     W=9  L=10 ad=2.61 as=1.305 pd=19.16 ps=9.58
XM4  fo   nbias vss  vss sky130_fd_pr__nfet_01v8     W=9  L=10 ad=1.305 as=1.305 pd=9.58 ps=9.58
* NMOS cascodes: 3.11 uA each, W/L=6 in weak inversion (Vdsat 60-90 mV)
* leaves vg room above the sinks at ss, -40 C, 1.62 V, 180 uA in M6;
* 2 fingers of 3 um, drain in the middle
XM5  md   ncas  fd   vss sky130_fd_pr__nfet_01v8     W=6  L=1 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM6  vg   ncas  fo   vss sky130_fd_pr__nfet_01v8     W=6  L=1 ad=0.87 as=1.74 pd=6.58 ps=13.16
* PMOS cascodes: lvt, so pcas stays 0.4 V above vss at ss, 1.62 V, -40 C
* (a pfet_01v8 here needs pcas near 0.1 V); W/L=24 keeps Vdsat near
* 0.11 V, which vg's top must leave at ff, 125 C.  At ff, 125 C this
* cascode's margin and the mirror's add up to about 0.19 V (mirror Vsg -
* Vdsat - this Vdsat): pcas should give the mirror about 100 mV there;
* 4 fingers of 6 um, sources at both ends
XM7  md   pcas  pd   vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM8  vg   pcas  po   vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=3.48 as=5.22 pd=25.16 ps=37.74
* wide-swing mirror, gates on md: 3.11 uA each.  lvt in strong inversion
* (W/L=0.75, Vdsat 0.27-0.45 V): Vsg of 0.75-1.04 V puts md high enough for
* the NMOS cascode and sink below it at ss, 1.62 V, -40 C (a pfet_01v8
* puts md at 0.36 V there), and Vsg - Vdsat (0.3 V) still covers the
* cascode above at ff, 125 C.  Low gm (18 uS, 0.8 x gm1) and 192 um2 each
* keep its input-referred offset near 1 mV and its drift small (R11);
* interdigitated pd-A-vdd-B-po-B-vdd-A-pd, 2 fingers of 6 um each
XM9  pd   md    vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 ad=3.48 as=1.74 pd=25.16 ps=12.58
XM10 po   md    vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends basref_ota
