boapump model fit, whole circuit at 200 uA

* supply, ramped so that the power-on delay runs
vdd vdd 0 pwl 0 0 0.2u {vdd}
vbench vbench 0 pwl 0 0 0.2u {vdd}

* clock, 20 MHz through 50 ohm
vck ck 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
xbck ck 0 0 vbench vbench ckb sky130_fd_sc_hd__buf_16
rck ckb clk 50
* line capacitance, about 1 ns edges
cck clk 0 5p

* enable at 1 us
ven en0 0 pwl 0 0 1u 0 1.001u {vdd}
xben en0 0 0 vbench vbench enb sky130_fd_sc_hd__buf_2
ren enb en 100

* reference through 10 kohm
vref ref 0 1.2
rref ref vref 10k

* photodiode: 200 uA sink into the 0.9 V receiver input
vrx rx 0 0.9
iload cathode rx pwl(0 0 0.2u 200u)
cpd cathode rx 1p
xdpd rx cathode sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80

xdut vdd 0 en clk vref cathode pgood boapump
cpg pgood 0 5f

.control
save v(cathode)
tran 0.5n 6u
set wr_singlescale
wrdata pump.txt v(cathode)
.endc
.end
