boapump model fit, power-good detector trip points

* apply supply and reference
vsupply vdd 0 {vdd}
vreference vrefsrc 0 1.2
rreference vrefsrc vref 10k

* ramp VOUT up and back down
vramp vrampsrc 0 pwl(0 2.3 2u 2.3 12u 2.9 22u 2.3)
rramp vrampsrc vout 100

* load the detector with one buffer
* enabled and out of reset throughout
xdetector vout vref vdd vdd pgood vdd 0 power_good
xload pgood 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_2
cwire pgood 0 5f

.control
save v(vout) v(pgood)
tran 10n 22u
set wr_singlescale
wrdata detector.txt v(vout) v(pgood)
.endc
.end
