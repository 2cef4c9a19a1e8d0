clock driver block bench
.include ../../ip/clock_driver.spice

* supply
vdd vdd 0 {vdd}

* main phase, 20 MHz through the sequencer's output buffer
vck ck 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
xbuf ck 0 0 vdd vdd main sky130_fd_sc_hd__buf_2
cwmain main 0 20f

xdut main mainf vdd 0 clock_driver

* last two stages of the main driver
* These stand for pump_core's DL stage and PHL stage, copied device for device.
xdl1n dl mainf 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdl1p dl mainf vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xdl2n phl dl 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdl2p phl dl vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58

* CL with its bottom plate on PHL
* The top plate sits on VDD, as if the precharge switch held BL, so the stage switches the whole
* 20 pF on every edge.
xcl vdd phl sky130_fd_pr__cap_mim_m3_1 w=100 l=100
cpl phl 0 0.4p
cwphl phl 0 30f

.control
save v(vdd) v(main) v(xdut.mid) v(mainf) v(dl) v(phl)
tran 0.02n 1u

* edge levels, 10 and 90 % of the supply
meas tran vdd_level max v(vdd)
let low = 0.1*vdd_level
let high = 0.9*vdd_level

* edges over the last cycles
meas tran out_rise_start when v(mainf)=$&low rise=last
meas tran out_rise_end when v(mainf)=$&high rise=last
meas tran out_fall_start when v(mainf)=$&high fall=last
meas tran out_fall_end when v(mainf)=$&low fall=last
let out_rise_ns = (out_rise_end-out_rise_start)*1e9
let out_fall_ns = (out_fall_end-out_fall_start)*1e9
meas tran plate_rise_start when v(phl)=$&low rise=last
meas tran plate_rise_end when v(phl)=$&high rise=last
meas tran plate_fall_start when v(phl)=$&high fall=last
meas tran plate_fall_end when v(phl)=$&low fall=last
let plate_rise_ns = (plate_rise_end-plate_rise_start)*1e9
let plate_fall_ns = (plate_fall_end-plate_fall_start)*1e9
print out_rise_ns out_fall_ns plate_rise_ns plate_fall_ns

* peak excursion of every node beyond the rails
let excursion_v = 0
foreach node main xdut.mid mainf dl phl
  let excursion_v = max(excursion_v, max(vecmax(v($node)-v(vdd)), vecmax(-v($node))))
end
print excursion_v
.endc
.end
