power-good block bench
.include ../../ip/power_good.spice
.include ../../ip/supervisor.spice

* supply: ramp up with EN low, then collapse and ramp again with EN high
vdd vdd 0 pwl 0 0 1u {vdd} 3u {vdd} 4u 0 4.5u 0 5.5u {vdd}
vbench vbench 0 pwl 0 0 1u {vdd} 3u {vdd} 4u 0 4.5u 0 5.5u {vdd}

* clock, 20 MHz through 50 ohm, paused from 22.5 to 23.5 us
* The gate opens and closes while the clock is low, so the last edge before the pause is a fall.
vck ck 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrun run 0 pwl 0 {vdd} 22.5u {vdd} 22.501u 0 23.5u 0 23.501u {vdd}
xgate ck run 0 0 vbench vbench ckg sky130_fd_sc_hd__and2_2
xbck ckg 0 0 vbench vbench ckd sky130_fd_sc_hd__buf_16
rck ckd clk 50
* line capacitance, about 1 ns edges
cck clk 0 5p

* enable at 2.5 us, before the collapse, and disable at 24.5 us
* The enable buffer runs from the bench supply, so EN follows the second ramp up.
ven en0 0 pwl 0 0 2.5u 0 2.501u {vdd} 24.5u {vdd} 24.501u 0
xben en0 0 0 vbench vbench enb sky130_fd_sc_hd__buf_2
ren enb en 100

* reference through 10 kohm
vref ref 0 1.2
rref ref vref 10k

* VOUT held near 0.2 V through both ramps, then through the trips at 60 mV/us
* After the falling trip it steps back above the rising trip, so PGOOD is high when RSTB and EN fall.
vdrive drive 0 pwl(0 0.2 7u 0.2 7.5u 2.4 14.5u 2.82 21.5u 2.4 22u 2.82)
rdrive drive vout 100

* photodiode: 200 uA sink into the 0.9 V receiver input
vrx rx 0 0.9
iload vout rx pwl(0 0 0.2u 200u)
cpd vout rx 1p
xdpd rx vout sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80

xdut vout vref en rstb pgood vdd 0 power_good
xsupervisor clk rstb vdd 0 supervisor

* sequencer input cells and wire
xinclk clk 0 0 vdd vdd clk_cell sky130_fd_sc_hd__clkbuf_2
xinen en 0 0 vdd vdd en_cell sky130_fd_sc_hd__clkdlybuf4s15_1
xinrstb rstb 0 0 vdd vdd rstb_cell sky130_fd_sc_hd__clkdlybuf4s15_1
xinpgood pgood 0 0 vdd vdd pgood_cell sky130_fd_sc_hd__clkdlybuf4s15_1
cwen en 0 2f
cwrstb rstb 0 2f
cwpgood pgood 0 5f

.control
save v(vdd) v(en) v(rstb) v(pgood) v(vout) v(clk) v(xdut.detect) v(xdut.off)
tran 0.5n 25u

* crossing level at half the settled supply
meas tran vdd_level max v(vdd)
let half = 0.5*vdd_level

* peak of PGOOD in each ramp, up to the VOUT ramp
meas tran ramp_en_low_peak max v(pgood) from=0 to=2.5u
meas tran ramp_en_high_peak max v(pgood) from=3u to=7u
let pgood_ramp_en_low_mv = 1000*ramp_en_low_peak
let pgood_ramp_en_high_mv = 1000*ramp_en_high_peak
print pgood_ramp_en_low_mv pgood_ramp_en_high_mv

* trips, from the first edges of PGOOD anywhere in the run
meas tran trip_rise_v find v(vout) when v(pgood)=$&half rise=1
meas tran trip_fall_v find v(vout) when v(pgood)=$&half fall=1

* response to RSTB falling in the clock pause and to EN falling
meas tran rstb_fall when v(rstb)=$&half fall=1 td=22.5u
meas tran rstb_off when v(pgood)=$&half fall=1 td=22.5u
meas tran en_fall when v(en)=$&half fall=1 td=24u
meas tran en_off when v(pgood)=$&half fall=1 td=24u
let pgood_rstb_off_ns = 1e9*(rstb_off-rstb_fall)
let pgood_en_off_ns = 1e9*(en_off-en_fall)
print pgood_rstb_off_ns pgood_en_off_ns

* PGOOD high while EN or RSTB is low
* Each level is taken against half the instantaneous supply. The interval from each fall of EN or
* RSTB to the fall of PGOOD is the response printed above, and is left out here. PGOOD counts as
* high only 1 mV above that level, which keeps the simulator's residue at 0 V of supply out.
let disabled = (v(en) lt 0.5*v(vdd)) | (v(rstb) lt 0.5*v(vdd))
let high = v(pgood) gt 0.5*v(vdd)+1m
let responding = ((time ge rstb_fall) & (time le rstb_off)) | ((time ge en_fall) & (time le en_off))
let counted = disabled & high & (responding eq 0)
let pgood_disabled_ns = 1e9*vecmax(integ(counted))
print pgood_disabled_ns
.endc
.end
