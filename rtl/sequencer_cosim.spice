* sequencer co-simulation view
.subckt sequencer CLK EN RSTB PGOOD MAIN MAINB AUX AUXB AUXD AUXEN BLOCK HOLD REST VDD VSS

* input cells
* buf_1 stands in for the input load and edge of the synthesised netlist
XIN_CLK CLK VSS VSS VDD VDD clk_cell sky130_fd_sc_hd__buf_1
XIN_EN EN VSS VSS VDD VDD en_cell sky130_fd_sc_hd__buf_1
XIN_RSTB RSTB VSS VSS VDD VDD rstb_cell sky130_fd_sc_hd__buf_1
XIN_PGOOD PGOOD VSS VSS VDD VDD pgood_cell sky130_fd_sc_hd__buf_1

* input bridges
* Set the bridge delays, which default to 1 ns.
AIN [%vd(clk_cell VSS) %vd(en_cell VSS) %vd(rstb_cell VSS) %vd(pgood_cell VSS)]
+ [clk_d en_d rstb_d pgood_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p

* logic in Icarus
* The vector order is that of the sequencer_cosim ports, inputs first and then outputs.
ALOGIC [clk_d en_d rstb_d pgood_d]
+ [main_d mainb_d aux_d auxb_d auxd_d auxen_d block_d hold_d rest_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=200p

* output bridges
AOUT [main_d mainb_d aux_d auxb_d auxd_d auxen_d block_d hold_d rest_d]
+ [%vd(main_cell VSS) %vd(mainb_cell VSS) %vd(aux_cell VSS) %vd(auxb_cell VSS)
+ %vd(auxd_cell VSS) %vd(auxen_cell VSS) %vd(block_cell VSS) %vd(hold_cell VSS)
+ %vd(rest_cell VSS)] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* estimated wire loads
CW_CLK clk_cell VSS 2f
CW_EN en_cell VSS 2f
CW_RSTB rstb_cell VSS 2f
CW_PGOOD pgood_cell VSS 2f
CW_MAIN main_cell VSS 2f
CW_MAINB mainb_cell VSS 2f
CW_AUX aux_cell VSS 2f
CW_AUXB auxb_cell VSS 2f
CW_AUXD auxd_cell VSS 2f
CW_AUXEN auxen_cell VSS 2f
CW_BLOCK block_cell VSS 2f
CW_HOLD hold_cell VSS 2f
CW_REST rest_cell VSS 2f

* output cells
* buf_2 matches the drive that the flow places on each output pin
XOUT_MAIN main_cell VSS VSS VDD VDD MAIN sky130_fd_sc_hd__buf_2
XOUT_MAINB mainb_cell VSS VSS VDD VDD MAINB sky130_fd_sc_hd__buf_2
XOUT_AUX aux_cell VSS VSS VDD VDD AUX sky130_fd_sc_hd__buf_2
XOUT_AUXB auxb_cell VSS VSS VDD VDD AUXB sky130_fd_sc_hd__buf_2
XOUT_AUXD auxd_cell VSS VSS VDD VDD AUXD sky130_fd_sc_hd__buf_2
XOUT_AUXEN auxen_cell VSS VSS VDD VDD AUXEN sky130_fd_sc_hd__buf_2
XOUT_BLOCK block_cell VSS VSS VDD VDD BLOCK sky130_fd_sc_hd__buf_2
XOUT_HOLD hold_cell VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
XOUT_REST rest_cell VSS VSS VDD VDD REST sky130_fd_sc_hd__buf_2

.ends sequencer
