* =============================================================================
* basref_bias.spice: beta-multiplier current reference, start-up, OTA bias and release
* =============================================================================
* port rdy: high once the bias runs, the supply is above its monitor's threshold and
* en is high; while low, the core holds M6's gate at vdd (architecture, section 10)
.subckt basref_bias vdd vss vbg en enb rdy nbias pbias ncas pcas

* beta multiplier, K = 8
XM1  ng  ng  vss vss sky130_fd_pr__nfet_01v8 W=40 nf=8 L=2 ad=5.8 as=5.8 pd=42.32 ps=42.32      $ unit device: weak inversion, 80 um2 for Iref spread; 8 fingers of W 5
XM2  nx2 ng  ns  vss sky130_fd_pr__nfet_01v8 W=320 nf=64 L=2 ad=46.4 as=46.4 pd=338.56 ps=338.56 $ 8 units of XM1 around it, 3 x 3 common centroid
XR1A ns  nr  vss sky130_fd_pr__res_high_po w=0.69 l=89.445                                $ 0.79 uA at tt: the former 180 um piece's 85.4 kOhm (design notes, Crossings)
XR1B nr  vss vss sky130_fd_pr__res_high_po w=0.69 l=89.445                                $ two straight pieces, the extra head taken from the bodies

* NMOS cascodes
XMC1 ncb ncb ng  vss sky130_fd_pr__nfet_01v8 W=20 nf=4 L=1 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ diode on XM1: ncb = Vgs(XM1) + Vgs(XMC1)
XMC2 pg  ncb nx2 vss sky130_fd_pr__nfet_01v8 W=20 nf=4 L=1 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ as XMC1, so XM2's drain sits at XM1's

* PMOS 1:1 mirror
* XM3, XM4, XM5 and XM7 are drawn side by side, sources on one side.
XM3  pg  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt: headroom at 1.62 V, ss, -40 C
XM4  ncb pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Vov ~ 0.25 V for matching, L = 8 for rout

* nbias reference
XM5  nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies Iref
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ the OTA's W=9 L=10 sinks mirror it

* pbias reference
XM6  pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ sinks Iref, copy of XMNB
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=0.58 pd=8.58 ps=4.29   $ the OTA's W=12 L=4 tail mirrors it

* ncas replica
XM7  ncas pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ Iref into the replica
XMNC ncas ncas nxc vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ near the OTA cascodes' current density
XMNT nxc ncas vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ near triode, L = 9 sets its temperature slope

* pcas replica
XM8  pcas nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ sinks Iref, copy of XMNB
XMPC pcas pcas pxc vdd sky130_fd_pr__pfet_01v8_lvt W=8 nf=2 L=1 ad=1.16 as=2.32 pd=8.58 ps=17.16      $ lvt, a third of the OTA cascode's width
XMPT pxc pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt like the mirror: sets the mirror's Vsd

* start-up
XMS1 su  ncas sm  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.1218 as=0.0609 pd=1.42 ps=0.71  $ weak pull-up, below threshold once running
XMS5 sm  ncas sx  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.0609 as=0.1218 pd=0.71 ps=1.42  $ two of L = 10: one of L = 20 has Pclm < 0 at ss (the kit's model check)
XMS4 sx  enb  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cuts the pull-up in power-down; on, ~40x below XMS1
XMS2 su  ng  vss vss sky130_fd_pr__nfet_01v8 W=8 nf=2 L=2 ad=1.16 as=2.32 pd=8.58 ps=17.16          $ XM1 at 1/5 size: ~200 nA once running
XMS3 pg  su  vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ injector: pulls pg low while dead

* enable inverter
* enb also drives the core's and the divider's pull-downs.
XMEP enb en   vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x the nfet: threshold near mid-rail
XMEN enb en   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ~0.2 pF of gates across the macro in a few ns

* power-down
* en low: every rail and the beta multiplier's own nodes go to the rail that turns
* their devices off, and the start-up's node to vss, so no path is left. Off while
* running, each switch leaks pA against the 0.79 uA it sits beside.
XSPG pg    en  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71  $ mirror off; XMS3 is off too, so nothing fights it
XSNG ng    enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71  $ beta multiplier off
XSNB nbias enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71  $ OTA sinks, output sink and XM6/XM8 off
XSNC ncas  enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71  $ OTA NMOS cascodes off, through their filter
XSPB pbias en  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71  $ OTA tail off
XSPC pcas  en  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ OTA PMOS cascodes off
XSSU su    enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71  $ injector off; on wake XMS1 lifts su as at power-on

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
XCT  ct   pbias vdd vdd sky130_fd_pr__pfet_01v8     W=4 L=4 ad=1.16 as=0.58 pd=8.58 ps=4.29        $ copy of XMPB: Iref into the pair
XC1  ca   vbg   ct  ct  sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=0.58 pd=8.58 ps=4.29        $ lvt, body on ct: inputs near 0.6 V at 1.35 V supply; 34 fF on vbg
XC2  w    dv    ct  ct  sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=0.58 pd=8.58 ps=4.29        $ sigma(offset) ~3 mV, 7 mV of supply
XCM1 ca   ca    vss vss sky130_fd_pr__nfet_01v8     W=2 L=4 ad=0.58 as=0.29 pd=4.58 ps=2.29        $ mirror load: w at vss while dv > vbg
XCM2 w    ca    vss vss sky130_fd_pr__nfet_01v8     W=4 nf=2 L=4 ad=0.58 as=0.87 pd=4.58 ps=6.87        $ 2x: wins over the pull-up by far; one stage, as a second stopped operating points (design notes)
XCW1 w    enb   cw  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=10 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ weak pull-up with no bias: w high (supply low) while the pair is unbiased
XCW2 cw   enb   vdd vdd sky130_fd_pr__pfet_01v8     W=0.42 L=10 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ two of L = 10: well under the pair's Iref; off in power-down
XSW  w    enb   vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down: w to vss, so XC2 carries nothing back into the pair

* release
* rdy = not (enb or su or w): en high, the start-up's flag down (the bias runs, so
* the monitor and the OTA are biased) and the supply good. A static NOR: no current
* once settled, and rdy sits on a rail, so the core's hold switch is off at Vgs = 0.
XNP1 n1   enb   vdd vdd sky130_fd_pr__pfet_01v8     W=2 L=0.35 ad=0.29 as=0.58 pd=2.29 ps=4.58    $ three in series: 2x the nfets' width
XNP2 n2   su    n1  vdd sky130_fd_pr__pfet_01v8     W=2 L=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XNP3 rdy  w     n2  vdd sky130_fd_pr__pfet_01v8     W=2 L=0.35 ad=0.58 as=0.29 pd=4.58 ps=2.29
XNN1 rdy  enb   vss vss sky130_fd_pr__nfet_01v8     W=1 L=0.35 ad=0.145 as=0.29 pd=1.29 ps=2.58    $ any one input pulls rdy low in a few ns
XNN2 rdy  su    vss vss sky130_fd_pr__nfet_01v8     W=1 L=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
XNN3 rdy  w     vss vss sky130_fd_pr__nfet_01v8     W=1 L=0.35 ad=0.29 as=0.145 pd=2.58 ps=1.29

.ends basref_bias
