* basref_core as the schematic writes it: two levels, upper case, continuations
.subckt basref_ota VDD VSS INP INN VG FO NBIAS PBIAS NCAS PCAS
XMT  TS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=4
XM1  FO INP TS TS sky130_fd_pr__pfet_01v8_lvt W=60 L=2
XM2  FD INN TS TS sky130_fd_pr__pfet_01v8_lvt W=60 L=2
XM3  FD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=10
XM4  FO NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=10
XM5  MD NCF FD VSS sky130_fd_pr__nfet_01v8 W=6 L=1
XM6  VG NCF FO VSS sky130_fd_pr__nfet_01v8 W=6 L=1
XM7  MD PCAS PD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1
XM8  VG PCAS PO VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1
XM9  PD MD VDD VDD sky130_fd_pr__pfet_01v8_lvt
+ W=12 L=16
XM10 PO MD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=16   $ mirror, output side
CWFD FD VSS 20f
XRF1 NCAS RF1 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRF2 RF1 NCF VSS sky130_fd_pr__res_high_po w=0.35 l=45
XCF NCF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=98
.ends basref_ota

.subckt basref_out VDD VSS VG FO VOUT NBIAS
XM6 VOUT VG VDD VDD sky130_fd_pr__pfet_01v8 W=150 L=0.5
XM7 VOUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=118 L=10
XCC CZ VOUT sky130_fd_pr__cap_mim_m3_1 w=98 l=98
XRZ CZ FO VSS sky130_fd_pr__res_high_po w=1.41 l=12.3
XCX VG VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=98
.ends basref_out

.subckt basref_core vdd vss inp inn vout nbias pbias ncas pcas
XOTA vdd vss inp inn vg fo nbias pbias ncas pcas basref_ota
XOUT vdd vss vg fo vout nbias basref_out
CWVG vg vss 50f
.ends basref_core
