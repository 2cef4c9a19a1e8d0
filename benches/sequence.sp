boapump power-state sequence bench
.include ../ip/boapump.spice

* supply: ramp up with EN low, then down and up again with EN high
vdd vdd 0 pwl 0 0 1u {vdd} 19.5u {vdd} 20.5u 0 21u 0 22u {vdd}
vbench vbench 0 pwl 0 0 1u {vdd} 19.5u {vdd} 20.5u 0 21u 0 22u {vdd}

* clock, 20 MHz through 50 ohm, paused from 9.5 to 11.5 us
* It also stops from 19.3 us until the supply returns at 21 us, because the Icarus shim aborts on
* a rejected time step when the clock keeps toggling through a collapsing supply.
vck ck 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrun run 0 pwl 0 {vdd} 9.5u {vdd} 9.501u 0 11.5u 0 11.501u {vdd} 19.3u {vdd} 19.301u 0 21u 0 21.001u {vdd}
xgate ck run 0 0 vbench vbench ckg sky130_fd_sc_hd__and2_2
xbck ckg 0 0 vbench vbench ckd sky130_fd_sc_hd__buf_16
rck ckd clk 50
* line capacitance, about 1 ns edges
cck clk 0 5p

* enable at 2 us, disable from 15 to 16 us
ven en0 0 pwl 0 0 2u 0 2.001u {vdd} 15u {vdd} 15.001u 0 16u 0 16.001u {vdd}
xben en0 0 0 vbench vbench enb sky130_fd_sc_hd__buf_2
ren enb en 100

* reference through 10 kohm
vref ref 0 1.2
rref ref vref 10k

* photodiode: 200 uA, 1 mA from 5 to 6.5 us
vrx rx 0 0.9
iload cathode rx pwl(0 0 0.2u 200u 5u 200u 5.01u 1m 6.5u 1m 6.51u 200u)
cpd cathode rx 1p
xdpd rx cathode sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80

xdut vdd 0 en clk vref cathode pgood boapump
cpg pgood 0 5f

.control
shell rm -f probes.txt
.include sequence_probes.spice
save v(cathode) v(xdut.phl) v(xdut.vbulk) v(pgood) v(en) v(xdut.rstb) v(vref)
tran 0.5n 26.5u

* VOUT at the end, VBULK at the first main edge
meas tran vout_final avg v(cathode) from=25.5u to=26.5u
meas tran first_main when v(xdut.phl)=0.9 rise=1 td=2u
meas tran vbulk_main_v find v(xdut.vbulk) at=$&first_main

* states before each change
* PGOOD is high only in run, so its level just before the load step, the clock pause, the disable
* and the supply collapse shows that each starts from run.
meas tran vdd_level max v(vdd)
let half = 0.5*vdd_level
meas tran pgood_step find v(pgood) at=4.99u
meas tran pgood_pause find v(pgood) at=9.49u
meas tran pgood_disable find v(pgood) at=14.99u
meas tran pgood_collapse find v(pgood) at=19.29u
let step_from_run = pgood_step gt half
let pause_from_run = pgood_pause gt half
let disable_from_run = pgood_disable gt half
let collapse_from_run = pgood_collapse gt half
print step_from_run pause_from_run disable_from_run collapse_from_run

* load above the pump's ceiling and the recovery to run
meas tran step_vout_min_v min v(cathode) from=5u to=6.51u
meas tran step_pgood_back when v(pgood)=$&half rise=1 td=6.51u
let step_recovery_us = (step_pgood_back-6.51u)*1e6
print step_recovery_us

* PGOOD falling after VOUT crosses the falling trip in the load step
* The falling trip is VREF x 25/12, the divider ratio while PGOOD is high.
meas tran vref_level avg v(vref) from=4u to=5u
let trip_fall = vref_level*25/12
meas tran trip_crossed when v(cathode)=$&trip_fall fall=1 td=5u
meas tran step_pgood_fall when v(pgood)=$&half fall=1 td=5u
let pgood_fall_delay_ns = (step_pgood_fall-trip_crossed)*1e9
print pgood_fall_delay_ns

* PGOOD while EN or RSTB is low
* Each window opens 5 ns after EN or RSTB falls, which leaves the output its own response, and
* closes when the input returns. The first spans the ramp with EN low.
meas tran en_rise when v(en)=$&half rise=1
meas tran pause_reset when v(xdut.rstb)=$&half fall=1 td=9.5u
meas tran pause_release when v(xdut.rstb)=$&half rise=1 td=11.5u
meas tran disable_fall when v(en)=$&half fall=1 td=14.5u
meas tran enable_rise when v(en)=$&half rise=1 td=15.5u
meas tran collapse_reset when v(xdut.rstb)=$&half fall=1 td=19u
meas tran collapse_release when v(xdut.rstb)=$&half rise=1 td=21u
let response = 5n
let disabled = time le en_rise
let disabled = disabled | ((time ge pause_reset+response) & (time le pause_release))
let disabled = disabled | ((time ge disable_fall+response) & (time le enable_rise))
let disabled = disabled | ((time ge collapse_reset+response) & (time le collapse_release))
let pgood_high = v(pgood) gt half
let pgood_disabled = integ(pgood_high*disabled)
let pgood_disabled_ns = vecmax(pgood_disabled)*1e9
print pgood_disabled_ns
meas tran pause_pgood_fall when v(pgood)=$&half fall=1 td=$&pause_reset
meas tran disable_pgood_fall when v(pgood)=$&half fall=1 td=$&disable_fall
meas tran collapse_pgood_fall when v(pgood)=$&half fall=1 td=$&collapse_reset
let pause_response = pause_pgood_fall-pause_reset
let disable_response = disable_pgood_fall-disable_fall
let collapse_response = collapse_pgood_fall-collapse_reset
compose responses values $&pause_response $&disable_response $&collapse_response
let pgood_response_ns = vecmax(responses)*1e9
print pgood_response_ns

* junction and rating probes, judged by the post script
* Junctions and ratings are judged while VDD is within 90 % of its level, which spans every
* state of the sequence. Below that the supply is collapsing or not yet valid, the logic is
* held in reset, and floating nodes of the 1.8 V logic briefly sit above their falling n-well.
let probe_window = v(vdd) ge 0.9*vdd_level

* pFET forward windows, printed beside the judged figures
* The ramp window spans both up-ramps of the supply from 0 V, most of which probe_window leaves out.
let ramp_window = (time le 1u) | ((time ge 21u) & (time le 22u))
* The run window takes the stretches at 200 uA with EN high and the clock running, and counts a
* sample only once VOUT is within 2 % of its final value, the wake figure's settling band. A slow
* wake at ss then shortens the window instead of letting the ramp state into it. The last stretch,
* from 24.5 us, always opens, because the final value is measured there.
let at_load = ((time ge 2u) & (time le 5u)) | ((time ge 6.51u) & (time le 9.5u))
let at_load = at_load | ((time ge 11.5u) & (time le 15u)) | ((time ge 16u) & (time le 19.3u))
let at_load = at_load | (time ge 24.5u)
let run_window = at_load & (v(cathode) ge 0.98*vout_final)
.include sequence_probes.measure.spice
.endc
.end
