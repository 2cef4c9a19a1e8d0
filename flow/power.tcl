# Routed sequencer power at the typical corner

set results $::env(FLOW_RESULTS)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Load the routed design with its extracted parasitics
read_liberty $library
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Annotate the switching of the run window
puts "power: reading $::env(POWER_VCD)"
read_vcd -scope power_tb/dut $::env(POWER_VCD)
report_activity_annotation -report_unannotated

# Report the whole block at 1.80 V
puts "power: tt_025C_1v80, 20 MHz, run window"
report_power -digits 4

# Report the cells on port nets apart
# The co-simulation draws these cells in ngspice, so their share is already in its supply current.
set port_nets {}
foreach port [concat [all_inputs] [all_outputs]] {
    lappend port_nets [get_full_name $port]
}
set port_cells [get_cells -of_objects [get_pins -of_objects [get_nets $port_nets]]]
puts "power: cells on port nets"
report_power -instances $port_cells -digits 4
exit
