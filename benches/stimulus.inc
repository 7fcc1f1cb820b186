* basref shared stimulus (architecture, section 4): the supply, the chip's bandgap
* behind its source resistance, and the six trim pins. No load here: each deck
* writes its own (design review, R1). Parameters: vdd (signoff sets it per corner
* and row), code (0..63, default the nominal 32).
.param vdd=1.8 code=32
Vdd vdd 0 dc {vdd} ac 0 pwl(0 {vdd} 1 {vdd})    $ pwl: benches that ramp the supply alter it
Vbg vbg_src 0 dc 0.6 ac 0     $ the noise bench sets ac 1 (its input reference)
Rbg vbg_src vbg 50k       $ the bandgap's source impedance; a noisy resistor in .noise
* Trim pins: CMOS levels that follow the supply, as the chip's logic on vdd would.
Et0 trim0 0 vdd 0 {floor(code/1) - 2*floor(code/2)}
Et1 trim1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
Et2 trim2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
Et3 trim3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
Et4 trim4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
Et5 trim5 0 vdd 0 {floor(code/32) - 2*floor(code/64)}
