basref curve: loop gain by Tian's probe between fb and inn
* =============================================================================
* loop-gain.sp: loop gain and phase for the datasheet
* =============================================================================
* tools/curves.py adds the models, the subcircuits and each run's conditions,
* and names the folder for the vectors ($curvedir).
.param cload=500p iload=0
.include ../stimulus.inc

* macro, loop broken between fb and inn
xbias vdd 0 vbg en enb rdy nbias pbias ncas pcas basref_bias
xcore vdd 0 vbg inn vout nbias pbias ncas pcas rdy enb basref_core
xfb   vdd 0 vout fb trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 enb basref_fb

* Tian probe
Vi inn fb dc 0 ac 1
Ii 0   fb dc 0 ac 0

* loads
Cl vout 0 {cload}
Ctap vtap 0 2p
Il vout 0 dc {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let vout_v = v(vout)
let beta = v(fb) / v(vout)
wrdata $curvedir/op.dat vout_v beta

* run 1, voltage injection
ac dec 40 0.01 100meg
let v1 = v(fb)

* run 2, current injection
* The probe's sources are altered in place: a reset would expand the netlist again.
alter @vi[acmag]=0
alter @ii[acmag]=1
ac dec 40 0.01 100meg
let i2 = -i(vi)

* return ratio
let tl = -(ac1.v1 + i2) / (1 + ac1.v1 + i2)
let tmag_db = db(tl)
let tphase_deg = 180 / pi * cph(tl)
wrdata $curvedir/loop.dat tmag_db tphase_deg
.endc
.end
