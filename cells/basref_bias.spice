* =============================================================================
* basref_bias.spice: beta-multiplier current reference, start-up, OTA bias and release
* =============================================================================
* port rdy: high once the bias runs, the supply is above its monitor's threshold and
* en is high; while low, the core holds M6's gate at vdd (architecture, section 10)
.subckt basref_bias vdd vss vbg en enb rdy nbias pbias ncas pcas

* beta multiplier, K = 8
XM1  ng  ng  vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.6 ps=80.6     $ unit device: weak inversion, 80 um2 for Iref spread
XM2  nx2 ng  ns  vss sky130_fd_pr__nfet_01v8 W=320 L=2 ad=92.8 as=92.8 pd=640.6 ps=640.6  $ 8 units of XM1, common centroid
XR1  ns  vss vss sky130_fd_pr__res_high_po w=0.69 l=180                                   $ 0.79 uA at tt, l = 180 for low resistors (design notes, Crossings)

* NMOS cascodes
XMC1 ncb ncb ng  vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ diode on XM1: ncb = Vgs(XM1) + Vgs(XMC1)
XMC2 pg  ncb nx2 vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ as XMC1, so XM2's drain sits at XM1's

* PMOS 1:1 mirror
XM3  pg  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt: headroom at 1.62 V, ss, -40 C
XM4  ncb pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Vov ~ 0.25 V for matching, L = 8 for rout

* nbias reference
XM5  nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies Iref
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the OTA's W=9 L=10 sinks mirror it

* pbias reference
XM6  pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sinks Iref, copy of XMNB
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the OTA's W=12 L=4 tail mirrors it

* ncas replica
XM7  ncas pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ Iref into the replica
XMNC ncas ncas nxc vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ near the OTA cascodes' current density
XMNT nxc ncas vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ near triode, L = 9 sets its temperature slope

* pcas replica
XM8  pcas nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ sinks Iref, copy of XMNB
XMPC pcas pcas pxc vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ lvt, a third of the OTA cascode's width
XMPT pxc pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt like the mirror: sets the mirror's Vsd

* start-up
XMS1 su  ncas sx  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, below threshold once running
XMS4 sx  enb  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cuts the pull-up in power-down; on, ~40x below XMS1
XMS2 su  ng  vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ XM1 at 1/5 size: ~200 nA once running
XMS3 pg  su  vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ injector: pulls pg low while dead

* enable inverter
* enb also drives the core's and the divider's pull-downs.
XMEP enb en   vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x the nfet: threshold near mid-rail
XMEN enb en   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ~0.2 pF of gates across the macro in a few ns

* power-down
* en low: every rail and the beta multiplier's own nodes go to the rail that turns
* their devices off, and the start-up's node to vss, so no path is left. Off while
* running, each switch leaks pA against the 0.79 uA it sits beside.
XSPG pg    en  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror off; XMS3 is off too, so nothing fights it
XSNG ng    enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ beta multiplier off
XSNB nbias enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ OTA sinks, output sink and XM6/XM8 off
XSNC ncas  enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ OTA NMOS cascodes off, through their filter
XSPB pbias en  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ OTA tail off
XSPC pcas  en  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ OTA PMOS cascodes off
XSSU su    enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ injector off; on wake XMS1 lifts su as at power-on

* supply monitor
* Well below 1.62 V the loop can't hold 1.2 V and its OTA winds vg down; released
* there, M6 would drive VOUT toward the returning supply (design review, R28). The
* monitor compares vdd x 5/12 with vbg, its mirror 2:1 against a weak pull-up that
* flags a low supply while the pair is unbiased: 1.35 V (ff, 125 C) to 1.40 V (ss,
* -40 C), set by the resistors' ratio and vbg. Dips to 1.4 V and 1.45 V, above it,
* peak at 1.22 V at most. No hysteresis and one stage: a bistable or a two-stage
* monitor stopped the operating points' gmin stepping (design notes, power-down),
* and a chattering rdy only ever releases vg from vdd.
XSDV dt   enb   vdd vdd sky130_fd_pr__pfet_01v8     W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ cuts the string in power-down; on, ~2 kOhm against 1.5 MOhm
XRU1 dt   du1   vss     sky130_fd_pr__res_high_po   w=0.35 l=135                                   $ 126 kOhm a piece, as the filter's: 1.2 uA at 1.8 V
XRU2 du1  du2   vss     sky130_fd_pr__res_high_po   w=0.35 l=135
XRU3 du2  du3   vss     sky130_fd_pr__res_high_po   w=0.35 l=135
XRU4 du3  du4   vss     sky130_fd_pr__res_high_po   w=0.35 l=135
XRU5 du4  du5   vss     sky130_fd_pr__res_high_po   w=0.35 l=135
XRU6 du5  du6   vss     sky130_fd_pr__res_high_po   w=0.35 l=135
XRU7 du6  dv    vss     sky130_fd_pr__res_high_po   w=0.35 l=135                                   $ 7 above dv
XRU8 dv   dl1   vss     sky130_fd_pr__res_high_po   w=0.35 l=135                                   $ 5 below
XRU9 dl1  dl2   vss     sky130_fd_pr__res_high_po   w=0.35 l=135
XRU10 dl2 dl3   vss     sky130_fd_pr__res_high_po   w=0.35 l=135
XRU11 dl3 dl4   vss     sky130_fd_pr__res_high_po   w=0.35 l=135
XRU12 dl4 vss   vss     sky130_fd_pr__res_high_po   w=0.35 l=135
XCT  ct   pbias vdd vdd sky130_fd_pr__pfet_01v8     W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ copy of XMPB: Iref into the pair
XC1  ca   vbg   ct  ct  sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ lvt, body on ct: inputs near 0.6 V at 1.35 V supply; 34 fF on vbg
XC2  w    dv    ct  ct  sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ sigma(offset) ~3 mV, 7 mV of supply
XCM1 ca   ca    vss vss sky130_fd_pr__nfet_01v8     W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ mirror load: w at vss while dv > vbg
XCM2 w    ca    vss vss sky130_fd_pr__nfet_01v8     W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 2x: wins over the pull-up by far; one stage, as a second stopped operating points (design notes)
XCW1 w    enb   cw  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up with no bias: w high (supply low) while the pair is unbiased
XCW2 cw   enb   vdd vdd sky130_fd_pr__pfet_01v8     W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two of L = 10: well under the pair's Iref; off in power-down
XSW  w    enb   vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down: w to vss, so XC2 carries nothing back into the pair

* release
* rdy = not (enb or su or w): en high, the start-up's flag down (the bias runs, so
* the monitor and the OTA are biased) and the supply good. A static NOR: no current
* once settled, and rdy sits on a rail, so the core's hold switch is off at Vgs = 0.
XNP1 n1   enb   vdd vdd sky130_fd_pr__pfet_01v8     W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ three in series: 2x the nfets' width
XNP2 n2   su    n1  vdd sky130_fd_pr__pfet_01v8     W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP3 rdy  w     n2  vdd sky130_fd_pr__pfet_01v8     W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN1 rdy  enb   vss vss sky130_fd_pr__nfet_01v8     W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ any one input pulls rdy low in a few ns
XNN2 rdy  su    vss vss sky130_fd_pr__nfet_01v8     W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN3 rdy  w     vss vss sky130_fd_pr__nfet_01v8     W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends basref_bias
