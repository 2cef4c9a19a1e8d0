test sequence bench
.include datasheet_block.spice

vdd vdd 0 1.8
xdut vdd out well block

.control
tran 1n 1u
meas tran vdd_level max v(vdd)
let probe_window = v(vdd) ge 0.9*vdd_level
let ramp_window = time le 0.1u
let run_window = time ge 0.5u
.endc
.end
