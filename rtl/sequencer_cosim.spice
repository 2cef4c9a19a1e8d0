* sequencer co-simulation view
.subckt sequencer CLK EN RSTB PGOOD MAIN MAINB AUX AUXB AUXD AUXEN BLOCK HOLD VDD VSS

* input cells
* Each input drives the cells of the routed netlist (6_final.v): CLK the roots of the gate and
* register clock trees, EN, RSTB and PGOOD the flow's input buffers.
XIN_CLK CLK VSS VSS VDD VDD clk_cell sky130_fd_sc_hd__clkbuf_2
XIN_CLK_REGS CLK VSS VSS VDD VDD clk_regs sky130_fd_sc_hd__clkbuf_2
XIN_EN EN VSS VSS VDD VDD en_cell sky130_fd_sc_hd__clkdlybuf4s15_1
XIN_RSTB RSTB VSS VSS VDD VDD rstb_cell sky130_fd_sc_hd__clkdlybuf4s15_1
XIN_PGOOD PGOOD VSS VSS VDD VDD pgood_cell sky130_fd_sc_hd__clkdlybuf4s15_1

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
AOUT [main_d aux_d auxb_d auxd_d auxen_d block_d hold_d]
+ [%vd(main_q VSS) %vd(aux_q VSS) %vd(auxb_q VSS)
+ %vd(auxd_q VSS) %vd(auxen_q VSS) %vd(block_q VSS) %vd(hold_q VSS)] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
* MAINB's bridge drives the inverse, because its gate switches on the inverting input
AOUT_MAINB [mainb_d] [%vd(mainb_n_q VSS)] sequencer_dac_inverted
.model sequencer_dac_inverted dac_bridge out_low={vdd} out_high=0 out_undef={0.5*vdd} t_rise=100p t_fall=100p

* clock tree leaves
* The gates of MAIN and MAINB take the clock from a clkbuf_2 leaf of the gate tree each. A bridge
* edge straight into the nor2b_1's A input kicked its output 0.29 V above VDD at ff.
XCK_MAIN main_q VSS VSS VDD VDD main_clk sky130_fd_sc_hd__clkbuf_2
XCK_MAINB mainb_n_q VSS VSS VDD VDD mainb_clk sky130_fd_sc_hd__clkbuf_2

* last logic cells
* Each bridge drives the routed cell that feeds its output buffer, on the input that switches it
* in run, with the other inputs held at their non-controlling level. The flops behind AUXB, AUXD,
* BLOCK and HOLD stand as buf_1, whose output stage matches their Q drive.
XQ_MAIN main_clk VDD VSS VSS VDD VDD main_cell sky130_fd_sc_hd__and2_1
XQ_MAINB mainb_clk VDD VSS VSS VDD VDD mainb_cell sky130_fd_sc_hd__nor2b_1
XQ_AUX aux_q VSS VSS VSS VDD VDD aux_cell sky130_fd_sc_hd__or2_2
XQ_AUXB auxb_q VSS VSS VDD VDD auxb_cell sky130_fd_sc_hd__buf_1
XQ_AUXD auxd_q VSS VSS VDD VDD auxd_cell sky130_fd_sc_hd__buf_1
XQ_AUXEN auxen_q VSS VSS VSS VSS VDD VDD auxen_cell sky130_fd_sc_hd__or3_1
XQ_BLOCK block_q VSS VSS VDD VDD block_cell sky130_fd_sc_hd__buf_1
XQ_HOLD hold_q VSS VSS VDD VDD hold_cell sky130_fd_sc_hd__buf_1

* routed wire loads
* Extracted wire of 6_final.spef, plus the typical Liberty pin capacitance of each load that is
* not drawn here.
* CLK port net, 10.11 fF of wire
CW_CLK CLK VSS 10.1f
* clknet_0_CLK, 3.56 fF of wire and two clkbuf_2 inputs
CW_CLK_CELL clk_cell VSS 7.92f
* CLK_regs, 0.38 fF of wire and one clkbuf_2 input
CW_CLK_REGS clk_regs VSS 2.56f
* EN port net, 0.96 fF of wire
CW_EN EN VSS 0.96f
* net2 to the enable gate, 0.38 fF of wire and one and2_1 input
CW_EN_CELL en_cell VSS 1.84f
* RSTB port net, 0.89 fF of wire
CW_RSTB RSTB VSS 0.89f
* net4 to the enable gate, 0.20 fF of wire and one and2_1 input
CW_RSTB_CELL rstb_cell VSS 1.70f
* PGOOD port net, 0.93 fF of wire
CW_PGOOD PGOOD VSS 0.93f
* net3 to the first synchroniser flop, 0.71 fF of wire and one dfrtp_1 input
CW_PGOOD_CELL pgood_cell VSS 2.69f
* clknet_1_1__leaf_CLK, 1.11 fF of wire and the tree's clkbuf_2 load cell
CW_MAIN_CLK main_clk VSS 3.29f
* clknet_1_0__leaf_CLK, 1.89 fF of wire
CW_MAINB_CLK mainb_clk VSS 1.89f
* net11, 0.23 fF of wire
CW_MAIN main_cell VSS 0.23f
* net12, 0.81 fF of wire
CW_MAINB mainb_cell VSS 0.81f
* net5, 0.67 fF of wire and one or3_1 input
CW_AUX aux_cell VSS 2.07f
* net6, 2.14 fF of wire, one or3_1 input and one dfrtn_1 input
CW_AUXB auxb_cell VSS 5.68f
* net7, 0.67 fF of wire and one or2_2 input
CW_AUXD auxd_cell VSS 2.08f
* net8, 0.13 fF of wire
CW_AUXEN auxen_cell VSS 0.13f
* net9, 0.43 fF of wire
CW_BLOCK block_cell VSS 0.43f
* net10, 0.98 fF of wire
CW_HOLD hold_cell VSS 0.98f

* output cells
* clkdlybuf4s15_1 is the buffer that the flow places on each output port
XOUT_MAIN main_cell VSS VSS VDD VDD MAIN sky130_fd_sc_hd__clkdlybuf4s15_1
XOUT_MAINB mainb_cell VSS VSS VDD VDD MAINB sky130_fd_sc_hd__clkdlybuf4s15_1
XOUT_AUX aux_cell VSS VSS VDD VDD AUX sky130_fd_sc_hd__clkdlybuf4s15_1
XOUT_AUXB auxb_cell VSS VSS VDD VDD AUXB sky130_fd_sc_hd__clkdlybuf4s15_1
XOUT_AUXD auxd_cell VSS VSS VDD VDD AUXD sky130_fd_sc_hd__clkdlybuf4s15_1
XOUT_AUXEN auxen_cell VSS VSS VDD VDD AUXEN sky130_fd_sc_hd__clkdlybuf4s15_1
XOUT_BLOCK block_cell VSS VSS VDD VDD BLOCK sky130_fd_sc_hd__clkdlybuf4s15_1
XOUT_HOLD hold_cell VSS VSS VDD VDD HOLD sky130_fd_sc_hd__clkdlybuf4s15_1

.ends sequencer
