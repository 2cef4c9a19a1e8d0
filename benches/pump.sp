boapump pump bench
.include ../ip/boapump.spice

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
save v(cathode) i(vdd) v(vdd) v(en) v(xdut.vbulk) v(pgood)
tran 0.5n 6u

* figures over the last 20 cycles
meas tran vout avg v(cathode) from=5u to=6u
meas tran ripple pp v(cathode) from=5u to=6u
let ripple_mv = ripple*1000
print ripple_mv

* enable to within 2 % of final
let threshold = 0.98*vout
meas tran settled when v(cathode)=$&threshold cross=last
let wake_us = (settled-1.001u)*1e6
print wake_us

* efficiency at the load
let pout = v(cathode)*200u
let pin = -v(vdd)*i(vdd)
meas tran pout_avg avg pout from=5u to=6u
meas tran pin_avg avg pin from=5u to=6u
let efficiency_pct = 100*pout_avg/pin_avg
print efficiency_pct
.endc
.end
