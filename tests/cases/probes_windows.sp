probe window case
.subckt probes_pair d g s w
xm1 d g s w sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends probes_pair
xdut d g s w probes_pair
.control
let probe_window = time ge 0
let ramp_window = time le 1u
let run_window = (time ge 2u) & (time le 3.5u)
.endc
.end
