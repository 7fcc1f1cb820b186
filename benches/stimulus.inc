* =============================================================================
* stimulus.inc: supply, bandgap source, enable and trim pins
* =============================================================================
* Each deck writes its own load (design review, R1). signoff sets vdd for every
* corner and row.
.param vdd=1.8 code=32 tapcode=32

* supply and bandgap
Vdd vdd 0 dc {vdd} ac 0 pwl(0 {vdd} 1 {vdd})  $ pwl: benches that ramp the supply alter it
Vbg vbg_src 0 dc 0.6 ac 0                     $ the noise bench sets ac 1 (its input reference)
Rbg vbg_src vbg 50k                           $ the bandgap's source impedance, noisy in .noise

* enable, high while running
* The power-down bench drives the macro's en pin from its own source.
Een en 0 vdd 0 1

* trim pins, code and tap code 0 to 63
* CMOS levels that follow the supply, as the chip's logic on vdd would.
Et0 trim0 0 vdd 0 {floor(code/1) - 2*floor(code/2)}
Et1 trim1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
Et2 trim2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
Et3 trim3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
Et4 trim4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
Et5 trim5 0 vdd 0 {floor(code/32) - 2*floor(code/64)}
Ett0 taptrim0 0 vdd 0 {floor(tapcode/1) - 2*floor(tapcode/2)}
Ett1 taptrim1 0 vdd 0 {floor(tapcode/2) - 2*floor(tapcode/4)}
Ett2 taptrim2 0 vdd 0 {floor(tapcode/4) - 2*floor(tapcode/8)}
Ett3 taptrim3 0 vdd 0 {floor(tapcode/8) - 2*floor(tapcode/16)}
Ett4 taptrim4 0 vdd 0 {floor(tapcode/16) - 2*floor(tapcode/32)}
Ett5 taptrim5 0 vdd 0 {floor(tapcode/32) - 2*floor(tapcode/64)}
