* test block with one pFET and one nFET
.subckt block vdd out well
xp out vdd vdd well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xn out vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends block
