* basref_core: the drawn core of basref, first stage (basref_ota) and output
* stage (basref_out).  inp takes VBG, inn the feedback; vout is the 1.2 V
* rail (50-500 pF, 0-100 uA).  Bias pins as in basref_ota.
.include basref_ota.spice
.include basref_out.spice
.subckt basref_core vdd vss inp inn vout nbias pbias ncas pcas
XOTA vdd vss inp inn vg nbias pbias ncas pcas basref_ota
XOUT vdd vss vg vout nbias basref_out
.ends basref_core
