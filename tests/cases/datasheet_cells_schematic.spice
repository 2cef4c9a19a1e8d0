* The cells of bench sweep
* pump_core
.subckt pump_core VDD VSS VOUT VBULK
xmp VOUT VDD VBULK VBULK sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
.ends
