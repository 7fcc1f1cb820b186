basref curve: VOUT through a 0 to 10 uA load step
* =============================================================================
* load-step.sp: load-step response for the datasheet
* =============================================================================
* tools/curves.py adds the models, the subcircuits and each run's conditions,
* and names the folder for the vectors ($curvedir).
* Keep the step's edge and timing equal to benches/step.sp, so the settling
* figure is the sign-off's.
.param cload=500p
.include ../stimulus.inc

* macro, load and step
Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref
Cl   vout 0 {cload}
Ctap vtap 0 2p
Il   vout 0 dc 0 pwl(0 0 20u 0 20.01u 10u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save vout
* steps of at most 5 ns resolve the inner loop's ring
tran 5n 60u 0 5n
let vout_v = v(vout)
wrdata $curvedir/step.dat vout_v
.endc
.end
