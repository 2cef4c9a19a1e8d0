probe window signals
* Every peak sits on a breakpoint and away from the window edges, so each figure is exact.
vd d 0 pwl(0 0 0.4u 0 0.5u 0.3 0.6u 0 2.1u 0 2.2u -0.8 2.3u 0 2.4u 0 2.5u 0.15 2.6u 0 4u 0)
vs s 0 pwl(0 0 0.7u 0 0.8u 0.4 0.9u 0 1.4u 0 1.5u 0.7 1.6u 0 2.7u 0 2.8u 0.1 2.9u 0 3.7u 0 3.8u 0.9 3.9u 0 4u 0)
vg g 0 0
vw w 0 0
.control
shell rm -f probes.txt
save v(d) v(s) v(g) v(w)
tran 1n 4u 0 2n
let probe_window = time ge 0
let ramp_window = time le 1u
let run_window = (time ge 2u) & (time le 3.5u)
.include windows.measure.spice
.endc
.end
