* sequencer co-simulation view
.subckt sequencer CLK EN RSTB PGOOD MAIN MAINB AUX AUXB AUXD AUXEN BLOCK HOLD VDD VSS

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
+ [main_d mainb_d aux_d auxb_d auxd_d auxen_d block_d hold_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=200p

* output bridges
AOUT [main_d mainb_d aux_d auxb_d auxd_d auxen_d block_d hold_d]
+ [%vd(main_q VSS) %vd(mainb_q VSS) %vd(aux_q VSS) %vd(auxb_q VSS)
+ %vd(auxd_q VSS) %vd(auxen_q VSS) %vd(block_q VSS) %vd(hold_q VSS)] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* last logic cells
* The bridges drive a buf_1 apiece, which stands for the flop or gate that feeds each output buffer
* in the routed netlist, so that the output buffers see a cell's edge and not the bridge's ideal one.
XQ_MAIN main_q VSS VSS VDD VDD main_cell sky130_fd_sc_hd__buf_1
XQ_MAINB mainb_q VSS VSS VDD VDD mainb_cell sky130_fd_sc_hd__buf_1
XQ_AUX aux_q VSS VSS VDD VDD aux_cell sky130_fd_sc_hd__buf_1
XQ_AUXB auxb_q VSS VSS VDD VDD auxb_cell sky130_fd_sc_hd__buf_1
XQ_AUXD auxd_q VSS VSS VDD VDD auxd_cell sky130_fd_sc_hd__buf_1
XQ_AUXEN auxen_q VSS VSS VDD VDD auxen_cell sky130_fd_sc_hd__buf_1
XQ_BLOCK block_q VSS VSS VDD VDD block_cell sky130_fd_sc_hd__buf_1
XQ_HOLD hold_q VSS VSS VDD VDD hold_cell sky130_fd_sc_hd__buf_1

* estimated wire loads
* The input buffers drive the routed fanout: CLK the root buffer of the clock tree, EN, RSTB and
* PGOOD one or two pins each. Each net into an output buffer carries about 50 um of routing.
CW_CLK clk_cell VSS 10f
CW_EN en_cell VSS 10f
CW_RSTB rstb_cell VSS 10f
CW_PGOOD pgood_cell VSS 10f
CW_MAIN main_cell VSS 10f
CW_MAINB mainb_cell VSS 10f
CW_AUX aux_cell VSS 10f
CW_AUXB auxb_cell VSS 10f
CW_AUXD auxd_cell VSS 10f
CW_AUXEN auxen_cell VSS 10f
CW_BLOCK block_cell VSS 10f
CW_HOLD hold_cell VSS 10f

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

.ends sequencer
