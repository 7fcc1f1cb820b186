basref headroom: Vds - Vdsat of the core's devices (own row headroom; design review, R6)
* One operating point of the macro at {iload} (no other load); for each device of the
* OTA and output stage, margin_mv = |Vds| - |Vdsat| in mV, from the device's own
* operating-point values. Device names follow cells/basref_ota.spice and
* cells/basref_out.spice (schematic level).
.param iload=0
.include ../cells/basref.spice
.include stimulus.inc
Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5 basref
Il vout 0 dc {iload}
.control
op
echo "vout_v = $&v(vout)"
let hm0 = (abs(@m.xdut.xcore.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "* tail (xota.xmt)"
echo "margin_mv = $&hm0"
let hm1 = (abs(@m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "* pair, inp side (xota.xm1)"
echo "margin_mv = $&hm1"
let hm2 = (abs(@m.xdut.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "* pair, inn side (xota.xm2)"
echo "margin_mv = $&hm2"
let hm3 = (abs(@m.xdut.xcore.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "* sink, diode side (xota.xm3)"
echo "margin_mv = $&hm3"
let hm4 = (abs(@m.xdut.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "* sink, output side (xota.xm4)"
echo "margin_mv = $&hm4"
let hm5 = (abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "* NMOS cascode, diode side (xota.xm5)"
echo "margin_mv = $&hm5"
let hm6 = (abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "* NMOS cascode, output side (xota.xm6)"
echo "margin_mv = $&hm6"
let hm7 = (abs(@m.xdut.xcore.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "* PMOS cascode, diode side (xota.xm7)"
echo "margin_mv = $&hm7"
let hm8 = (abs(@m.xdut.xcore.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "* PMOS cascode, output side (xota.xm8)"
echo "margin_mv = $&hm8"
let hm9 = (abs(@m.xdut.xcore.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "* mirror, diode side (xota.xm9)"
echo "margin_mv = $&hm9"
let hm10 = (abs(@m.xdut.xcore.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "* mirror, output side (xota.xm10)"
echo "margin_mv = $&hm10"
let hm11 = (abs(@m.xdut.xcore.xout.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xout.xm6.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "* output device M6 (xout.xm6)"
echo "margin_mv = $&hm11"
let hm12 = (abs(@m.xdut.xcore.xout.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xout.xm7.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "* output sink (xout.xm7)"
echo "margin_mv = $&hm12"
.endc
.end
