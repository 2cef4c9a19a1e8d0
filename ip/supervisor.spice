* supervisor
.subckt supervisor CLK RSTB VDD VSS

* power-on delay
* 500 kohm into 2 pF: RSTB rises 0.85 to 1.22 us after a 1 us ramp starts (crossing record)
xrp VDD POR VSS sky130_fd_pr__res_high_po w=0.35 l=500
xcp POR VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* dump the delay node into a falling supply
xmpd POR POR VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip1 POR PORB VDD VSS supervisor_inverter
xip2 PORB PORQ VDD VSS supervisor_fast_inverter

* missing clock, one timer for each level
* 500 kohm into 0.4 pF: RSTB falls 100 to 200 ns after the last clock edge (crossing record)
* Every stage after a fast edge is short-channel. Long-channel stages there let their own gate
* overlap kick CLKB, OKH and OKL 0.1 to 0.15 V beyond the rails at ff.
xic CLK CLKB VDD VSS supervisor_fast_inverter
xrh VDD TIMEH VSS sky130_fd_pr__res_high_po w=0.35 l=500
xch TIMEH VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xnh TIMEH CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrl VDD TIMEL VSS sky130_fd_pr__res_high_po w=0.35 l=500
xcl TIMEL VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xnl TIMEL CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xih TIMEH OKH VDD VSS supervisor_fast_inverter
xil TIMEL OKL VDD VSS supervisor_fast_inverter

* combine into RSTB
* The output stage is short-channel: a 0.42/1 stage let the NAND's fast edge kick RSTB 0.18 V below VSS
* through its own gate overlap.
xnand PORQ OKH OKL RSTN VDD VSS supervisor_nand3
xoutn RSTB RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp RSTB RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw1 POR VSS 5f
cw2 TIMEH VSS 5f
cw3 TIMEL VSS 5f
cw4 RSTB VSS 10f
.ends supervisor

* long-channel inverter, low crowbar on the slow delay node
.subckt supervisor_inverter IN OUT VDD VSS
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends supervisor_inverter

* short-channel inverter
.subckt supervisor_fast_inverter IN OUT VDD VSS
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends supervisor_fast_inverter

.subckt supervisor_nand3 A B C OUT VDD VSS
xn1 OUT A N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 OUT C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends supervisor_nand3
