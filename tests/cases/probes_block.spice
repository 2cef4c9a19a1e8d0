* probe coverage case
.subckt probes_block a b vdd vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends probes_block
