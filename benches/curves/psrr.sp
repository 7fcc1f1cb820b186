basref curve: supply rejection against frequency, closed loop
* =============================================================================
* psrr.sp: supply rejection for the datasheet
* =============================================================================
* tools/curves.py adds the models, the subcircuits and each run's conditions,
* and names the folder for the vectors ($curvedir).
.param cload=500p iload=0
.include ../stimulus.inc

* macro and loads
Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref
Cl   vout 0 {cload}
Ctap vtap 0 2p
Il   vout 0 dc {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let vout_v = v(vout)
wrdata $curvedir/op.dat vout_v

* 1 V on the supply
alter vdd ac=1
ac dec 20 1 10meg
let psrr_db = -vdb(vout)
wrdata $curvedir/psrr.dat psrr_db
.endc
.end
