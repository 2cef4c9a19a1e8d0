* power-good detector trip points
.include ../ip/power_good.spice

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

* set the crossing level at half the supply
bhalf half 0 v=v(vdd)/2

.tran 10n 22u

* measure the trip points
.meas tran trip_rise_v find v(vout) when v(pgood)=v(half) rise=1
.meas tran trip_fall_v find v(vout) when v(pgood)=v(half) fall=1
.meas tran hysteresis_v param='trip_rise_v-trip_fall_v'

* measure the supply and divider currents
.meas tran supply_ua avg par('-i(vsupply)*1e6') from=1u to=22u
.meas tran vout_ua avg par('-i(vramp)*1e6') from=1u to=22u
.end
