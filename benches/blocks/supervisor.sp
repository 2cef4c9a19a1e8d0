supervisor block bench
.include ../../ip/supervisor.spice

* supply, ramped as in the sequence bench
vdd vdd 0 pwl 0 0 1u {vdd}
vbench vbench 0 pwl 0 0 1u {vdd}

* clock, 20 MHz through 50 ohm, paused from 3 to 4 us
* The gate opens and closes while the clock is low, so the last edge before the pause is a fall.
vck ck 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrun run 0 pwl 0 {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd}
xgate ck run 0 0 vbench vbench ckg sky130_fd_sc_hd__and2_2
xbck ckg 0 0 vbench vbench ckd sky130_fd_sc_hd__buf_16
rck ckd clk 50
* line capacitance, about 1 ns edges
cck clk 0 5p

* sequencer inputs on CLK and RSTB
xinclk clk 0 0 vdd vdd clk_cell sky130_fd_sc_hd__buf_1
xinrstb rstb 0 0 vdd vdd rstb_cell sky130_fd_sc_hd__buf_1
cwclk clk_cell 0 2f
cwrstb rstb_cell 0 2f

xdut clk rstb vdd 0 supervisor

.control
save v(vdd) v(clk) v(rstb) v(xdut.por) v(xdut.porb) v(xdut.porq) v(xdut.clkb) v(xdut.timeh) v(xdut.timel)
save v(xdut.okh) v(xdut.okl) v(xdut.rstn) v(xdut.xnand.n1) v(xdut.xnand.n2)
tran 0.1n 5u

* crossing levels
meas tran vdd_level max v(vdd)
let valid = 0.9*vdd_level
let half = 0.5*vdd_level

* release after VDD is valid
meas tran vdd_valid when v(vdd)=$&valid rise=1
meas tran release when v(rstb)=$&half rise=last to=2.9u
let por_release_us = (release-vdd_valid)*1e6
print por_release_us

* missing clock, from the last edge before the pause
meas tran last_edge when v(clk)=$&half cross=last from=2.5u to=3.5u
meas tran rstb_low when v(rstb)=$&half fall=1 td=2.5u
let missing_clock_ns = (rstb_low-last_edge)*1e9
print missing_clock_ns

* recovery once the clock returns
meas tran first_edge when v(clk)=$&half cross=1 td=3.9u
meas tran rstb_back when v(rstb)=$&half rise=1 td=3.9u
let recovery_ns = (rstb_back-first_edge)*1e9
print recovery_ns

* peak excursion of every node beyond the rails
let excursion_v = 0
foreach node clk rstb xdut.por xdut.porb xdut.porq xdut.clkb xdut.timeh xdut.timel xdut.okh xdut.okl xdut.rstn xdut.xnand.n1 xdut.xnand.n2
  let excursion_v = max(excursion_v, max(vecmax(v($node)-v(vdd)), vecmax(-v($node))))
end
print excursion_v
.endc
.end
