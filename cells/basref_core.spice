* =============================================================================
* basref_core.spice: drawn core, OTA and output stage
* =============================================================================
.include basref_ota.spice
.include basref_out.spice

.subckt basref_core vdd vss inp inn vout nbias pbias ncas pcas rdy enb
XOTA vdd vss inp inn vg fo nbias pbias ncas pcas basref_ota
XOUT vdd vss vg fo vout nbias rdy enb basref_out
.ends basref_core
