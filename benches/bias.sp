basref bias: reference current and release of the bias block alone
* =============================================================================
* bias.sp: reference current and rdy after a supply ramp
* =============================================================================
* The supply ramps from 0 V with every node at 0 V, so the block must start
* itself (an operating point can leave a beta multiplier dead). At 150 us the
* deck prints the reference current as the nbias diode's copy, rdy as a share
* of the supply, and the block's supply current.
.include ../cells/basref_bias.spice
.include stimulus.inc
.options klu

Xbias vdd 0 vbg en enb rdy nbias pbias ncas pcas basref_bias

* core's gate loads
* Replicas of the core's devices on each rail, drains and sources on their own
* rail: the rails feed gates only, so they draw no current and load the start-up
* as the core does. ncas reaches the cascode gates through the OTA's filter.
XLN1 0   nbias 0   0   sky130_fd_pr__nfet_01v8     W=9   L=10
XLN2 0   nbias 0   0   sky130_fd_pr__nfet_01v8     W=9   L=10
XLN3 0   nbias 0   0   sky130_fd_pr__nfet_01v8     W=118 L=10
XLP1 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8     W=12  L=4
XLC1 vdd pcas  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24  L=1
XLC2 vdd pcas  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24  L=1
XLF1 ncas lf1  0       sky130_fd_pr__res_high_po   w=0.35 l=135
XLF2 lf1  lf2  0       sky130_fd_pr__res_high_po   w=0.35 l=135
XLF3 lf2  lf3  0       sky130_fd_pr__res_high_po   w=0.35 l=135
XLF4 lf3  lf4  0       sky130_fd_pr__res_high_po   w=0.35 l=135
XLF5 lf4  lf5  0       sky130_fd_pr__res_high_po   w=0.35 l=135
XLF6 lf5  lf6  0       sky130_fd_pr__res_high_po   w=0.35 l=135
XLF7 lf6  ncf  0       sky130_fd_pr__res_high_po   w=0.35 l=135
XLCF ncf  0            sky130_fd_pr__cap_mim_m3_1  w=25 l=98
XLK1 0   ncf   0   0   sky130_fd_pr__nfet_01v8     W=6   L=1
XLK2 0   ncf   0   0   sky130_fd_pr__nfet_01v8     W=6   L=1

* reference current
* A copy of the nbias diode (W 2, L 10) at the diode's own Vds carries what the
* mirror gives it, Iref.
Ecopy dcopy 0 nbias 0 1
Vcopy dcopy dmeas 0
XREF dmeas nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10

.control
op
let vsup = v(vdd)

* 10 us ramp, figures at 150 us
alter @vdd[pwl] = [ 0 0 10u $&vsup ]
tran 50n 150u 0 1u uic
meas tran iref find i(vcopy) at=150u
meas tran idd find i(vdd) at=150u
meas tran vrdy find v(rdy) at=150u
let iref_ua = iref * 1e6
let idd_ua = -idd * 1e6
let rdy_share = vrdy / op1.vsup
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
echo "rdy_share = $&rdy_share"
.endc
.end
