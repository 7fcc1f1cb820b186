* basref_core as an extraction writes it: flat, renumbered, fingers as devices,
* one device with drain and source swapped, shorted dummies, parasitic capacitors
.subckt basref_core vdd vss inp inn vout nbias pbias ncas pcas
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=1 l=2
X1 fo inp xota_ts xota_ts sky130_fd_pr__pfet_01v8_lvt ad=2.2 pd=15.6 as=2.2 ps=15.6 w=15 l=2
X2 xota_ts inn xota_fd xota_ts sky130_fd_pr__pfet_01v8_lvt ad=2.2 pd=15.6 as=2.2 ps=15.6 w=15 l=2
X3 xota_ts inp fo xota_ts sky130_fd_pr__pfet_01v8_lvt ad=2.2 pd=15.6 as=2.2 ps=15.6 w=15 l=2
X4 xota_fd inn xota_ts xota_ts sky130_fd_pr__pfet_01v8_lvt ad=2.2 pd=15.6 as=2.2 ps=15.6 w=15 l=2
X5 xota_ts pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=3.48 ps=25.16 w=12 l=4
X6 xota_fd nbias vss vss sky130_fd_pr__nfet_01v8 ad=2.61 pd=19.16 as=1.3 ps=9.58 w=9 l=10
X7 vss nbias fo vss sky130_fd_pr__nfet_01v8 ad=1.3 pd=9.58 as=1.3 ps=9.58 w=9 l=10
X8 xota_md xota_ncf xota_fd vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=1.74 ps=13.16 w=6 l=1
X9 vg xota_ncf fo vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=1.74 ps=13.16 w=6 l=1
X10 xota_md pcas xota_pd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=25.16 as=5.22 ps=37.74 w=24 l=1
X11 vg pcas xota_po vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=25.16 as=5.22 ps=37.74 w=24 l=1
X12 xota_pd xota_md vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=25.16 as=1.74 ps=12.58 w=12 l=16
X13 xota_po xota_md vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=12 l=16
X14 vout vg vdd vdd sky130_fd_pr__pfet_01v8 ad=7.25 pd=51 as=8.7 ps=61.2 w=50 l=0.5
X15 vdd vg vout vdd sky130_fd_pr__pfet_01v8 ad=7.25 pd=51 as=8.7 ps=61.2 w=50 l=0.5
X16 vout vg vdd vdd sky130_fd_pr__pfet_01v8 ad=7.25 pd=51 as=8.7 ps=61.2 w=50 l=0.5
X17 vout nbias vss vss sky130_fd_pr__nfet_01v8 ad=17.11 pd=120.32 as=21.39 ps=150.4
+ w=118 l=10
X18 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=10
X19 xout_cz fo vss sky130_fd_pr__res_high_po_1p41 l=12.3
X20 xout_cz vout sky130_fd_pr__cap_mim_m3_1 l=98 w=98
X21 ncas net_95_58_36_725 vss sky130_fd_pr__res_high_po_0p35 l=45
X22 net_95_58_36_725 xota_ncf vss sky130_fd_pr__res_high_po_0p35 l=45
X23 xota_ncf vss sky130_fd_pr__cap_mim_m3_1 l=98 w=25
X24 vg vdd sky130_fd_pr__cap_mim_m3_1 l=98 w=15
C0 vg vss 48.1f
C1 fo vss 17.9f
.ends
