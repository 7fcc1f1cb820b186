* =============================================================================
* basref_ota.spice: folded-cascode OTA, first stage
* =============================================================================
* port fo: the output-side folding node, where Cc and Rz return vout's current
* internal nets
*   ts       tail and pair sources
*   fd       folding node, diode side
*   ncf      cascode gates, behind the filter
*   rf1..6   joints of the filter resistor's pieces
*   md       mirror gates, diode-side cascode drain
*   pd, po   mirror drains

* Each device carries its drawn fingers (nf) and their junction areas. The
* kit's threshold follows the finger's width, so a device written unfingered
* runs at another current: at ss a W = 12 tail gives 10% less than its two
* fingers of 6, and sinks of W = 9 give 9% more (design review, R26).

.subckt basref_ota vdd vss inp inn vg fo nbias pbias ncas pcas

* tail
XMT  ts   pbias vdd  vdd sky130_fd_pr__pfet_01v8     W=12 nf=2 L=4  ad=1.74  as=3.48  pd=12.58 ps=25.16  $ 3 x the pbias diode: 1.94 uA at tt

* input pair
* inn takes the feedback. Raising it raises vg, so the inverting output stage
* closes a negative loop. The pair's four end dummies are all on ts and are left out.
XM1  fo   inp   ts   ts  sky130_fd_pr__pfet_01v8_lvt W=60 nf=8 L=2  ad=8.7   as=8.7   pd=62.32 ps=62.32  $ lvt: headroom at 0.6 V common mode
XM2  fd   inn   ts   ts  sky130_fd_pr__pfet_01v8_lvt W=60 nf=8 L=2  ad=8.7   as=8.7   pd=62.32 ps=62.32  $ body on ts: no body effect eats tail headroom

* folding sinks
XM3  fd   nbias vss  vss sky130_fd_pr__nfet_01v8     W=9  nf=2 L=10 ad=2.61  as=1.305 pd=19.16 ps=9.58   $ 4.5 x the nbias diode: 4.08 uA each
XM4  fo   nbias vss  vss sky130_fd_pr__nfet_01v8     W=9  nf=2 L=10 ad=1.305 as=1.305 pd=9.58  ps=9.58   $ 90 um2 for offset and drift (design review, R11)

* NMOS cascodes
XM5  md   ncf   fd   vss sky130_fd_pr__nfet_01v8     W=6  nf=2 L=1  ad=0.87  as=1.74  pd=6.58  ps=13.16  $ weak inversion: Vdsat 60-90 mV
XM6  vg   ncf   fo   vss sky130_fd_pr__nfet_01v8     W=6  nf=2 L=1  ad=0.87  as=1.74  pd=6.58  ps=13.16  $ leaves vg room above the sinks

* PMOS cascodes
XM7  md   pcas  pd   vdd sky130_fd_pr__pfet_01v8_lvt W=24 nf=4 L=1  ad=3.48  as=5.22  pd=25.16 ps=37.74  $ lvt: pcas stays 0.4 V above vss
XM8  vg   pcas  po   vdd sky130_fd_pr__pfet_01v8_lvt W=24 nf=4 L=1  ad=3.48  as=5.22  pd=25.16 ps=37.74  $ W/L=24: Vdsat near 0.11 V

* wide-swing mirror
XM9  pd   md    vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=12 nf=2 L=16 ad=3.48  as=1.74  pd=25.16 ps=12.58  $ lvt, strong inversion: md high enough
XM10 po   md    vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=12 nf=2 L=16 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 192 um2, low gm: offset near 1 mV

* cascode-gate filter
* fo follows the cascode gates and reaches vout through Cc above the crossover,
* so the bias block's ncas noise is filtered here: 0.95 MOhm and 4.9 pF, 34 kHz,
* tau 4.7 us against the start-up row's 100 us. 7 straight pieces in series, under
* the capacitors: 21 short ones made the simulated tester's sweeps 40% slower.
XRF1  ncas rf1  vss      sky130_fd_pr__res_high_po   w=0.35 l=135      $ 135 kOhm a piece, w = 0.35: the least area
XRF2  rf1  rf2  vss      sky130_fd_pr__res_high_po   w=0.35 l=135
XRF3  rf2  rf3  vss      sky130_fd_pr__res_high_po   w=0.35 l=135
XRF4  rf3  rf4  vss      sky130_fd_pr__res_high_po   w=0.35 l=135
XRF5  rf4  rf5  vss      sky130_fd_pr__res_high_po   w=0.35 l=135
XRF6  rf5  rf6  vss      sky130_fd_pr__res_high_po   w=0.35 l=135
XRF7  rf6  ncf  vss      sky130_fd_pr__res_high_po   w=0.35 l=135
XCF  ncf  vss                    sky130_fd_pr__cap_mim_m3_1  w=25 l=98  $ 4.9 pF, bottom plate (c1) on vss, beside Cc

.ends basref_ota
