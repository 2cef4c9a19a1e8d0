# Sequencer constraints

# 20 MHz clock, both edges
set period 50.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate both corners by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
# 25 fF on each output covers a clock driver's first inverter or a level shifter and the top-level
# wire to it.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# Asynchronous inputs
# EN and RSTB clear the enable synchroniser and PGOOD enters its own, so each keeps a 5 ns bound
# for its wire and no hold or removal check.
set async_inputs [get_ports {EN RSTB PGOOD}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# No register captures them, because they drive the clock drivers and shifters directly. Every
# edge must follow the clock edge that makes it by at most 5 ns, clock tree included. This also
# bounds the gates from CLK to MAIN and MAINB, which the timer reports from the clock source.
set_output_delay 0.0 -clock clk [all_outputs]
set_max_delay 5.0 -to [all_outputs]
set_min_delay 0.0 -to [all_outputs]
