basref curve: VOUT and vtap at a wake from power-down and after a 1 us low pulse on en
* =============================================================================
* wake.sp: wake by the en pin for the datasheet
* =============================================================================
* tools/curves.py adds the models, the subcircuits and each run's conditions,
* and names the folder for the vectors ($curvedir).
* Keep en's edges, its driver and the solver settings equal to
* benches/powerdown.sp, so the peaks and times read here are the sign-off's.
.param cload=50p iload=0
.include ../stimulus.inc
.options klu method=gear

* macro and loads
Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5
+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 enp basref
Cl   vout 0 {cload}
Ctap vtap 0 2p
Il   vout 0 dc {iload}

* en sequence
* A CMOS level on the supply with 10 ns edges, through the driver's resistance.
* low from the start, rises at 20.01 us; low from 170.01 to 171 us, rises at 171.01 us
Venl enl 0 pwl(0 0 20u 0 20.01u 1 170u 1 170.01u 0 171u 0 171.01u 1)
Ben  enp_driver 0 v = v(vdd) * v(enl)
Renp enp_driver enp {rdrv}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save vout vtap enp
* abstol as in the power-down bench: 1 pA stalls the Newton iterations after the wake
option abstol=1e-10
tran 50n 321u 0 200n
let vout_v = v(vout)
let vtap_v = v(vtap)
let en_v = v(enp)
wrdata $curvedir/wake.dat vout_v vtap_v en_v
.endc
.end
