* The cells of bench sweep
* pump_core, extracted by Magic
.subckt pump_core VDD VSS VOUT VBULK
C0 VOUT VSS 1.2f
.ends
