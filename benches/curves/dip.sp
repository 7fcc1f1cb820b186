basref curve: VOUT and vtap through supply dips to 0 V and to 1.2 V
* =============================================================================
* dip.sp: supply dips for the datasheet
* =============================================================================
* tools/curves.py adds the models, the subcircuits and each run's conditions,
* and names the folder for the vectors ($curvedir).
* Keep the dips' edges, holds and solver settings equal to benches/dip.sp, so
* the peaks and times read here are the sign-off's.
.param cload=50p iload=0
.include ../stimulus.inc
* From zero the closed loop converges only by gmin stepping, so the plain first
* attempt is skipped.
.options noopiter gminfactor=3 klu method=gear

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

save vout vtap vdd

* the supply: each dip 1 us down, 5 us held, 1 us back
* to 0 V from 20 us, back at 27 us; to 1.2 V from 180 us, back at 187 us
let vsup = @vdd[dc]
alter @vdd[pwl] = [ 0 $&vsup 20u $&vsup 21u 0 26u 0 27u $&vsup 180u $&vsup 181u 1.2 186u 1.2 187u $&vsup ]
tran 50n 337u 0 200n
let vout_v = v(vout)
let vtap_v = v(vtap)
let vdd_v = v(vdd)
wrdata $curvedir/dip.dat vout_v vtap_v vdd_v
.endc
.end
