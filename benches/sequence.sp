boapump power-state sequence bench
.include ../ip/boapump.spice

* supply: ramp up with EN low, then down and up again with EN high
vdd vdd 0 pwl 0 0 1u {vdd} 14.5u {vdd} 15.5u 0 16u 0 17u {vdd}
vbench vbench 0 pwl 0 0 1u {vdd} 14.5u {vdd} 15.5u 0 16u 0 17u {vdd}

* clock, 20 MHz through 50 ohm, paused from 7 to 9 us
* It also stops from 14.3 us until the supply returns at 16 us, because the Icarus shim aborts on
* a rejected time step when the clock keeps toggling through a collapsing supply.
vck ck 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrun run 0 pwl 0 {vdd} 7u {vdd} 7.001u 0 9u 0 9.001u {vdd} 14.3u {vdd} 14.301u 0 16u 0 16.001u {vdd}
xgate ck run 0 0 vbench vbench ckg sky130_fd_sc_hd__and2_2
xbck ckg 0 0 vbench vbench ckd sky130_fd_sc_hd__buf_16
rck ckd clk 50
* line capacitance, about 1 ns edges
cck clk 0 5p

* enable at 2 us, disable from 11 to 12 us
ven en0 0 pwl 0 0 2u 0 2.001u {vdd} 11u {vdd} 11.001u 0 12u 0 12.001u {vdd}
xben en0 0 0 vbench vbench enb sky130_fd_sc_hd__buf_2
ren enb en 100

* reference through 10 kohm
vref ref 0 1.2
rref ref vref 10k

* photodiode: 200 uA, 1 mA from 4.5 to 6 us
vrx rx 0 0.9
iload cathode rx pwl(0 0 0.2u 200u 4.5u 200u 4.51u 1m 6u 1m 6.01u 200u)
cpd cathode rx 1p
xdpd rx cathode sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80

xdut vdd 0 en clk vref cathode pgood boapump
cpg pgood 0 5f

.control
shell rm -f probes.txt
.include sequence_probes.spice
save v(cathode) v(xdut.phl) v(xdut.vbulk)
tran 0.5n 21u

* VOUT at the end, VBULK at the first main edge
meas tran vout_final avg v(cathode) from=20u to=21u
meas tran first_main when v(xdut.phl)=0.9 rise=1 td=2u
meas tran vbulk_main_v find v(xdut.vbulk) at=$&first_main

* junction and rating probes, judged by the post script
* Junctions and ratings are judged while VDD is within 90 % of its level, which spans every
* state of the sequence. Below that the supply is collapsing or not yet valid, the logic is
* held in reset, and floating nodes of the 1.8 V logic briefly sit above their falling n-well.
meas tran vdd_level max v(vdd)
let probe_window = v(vdd) ge 0.9*vdd_level

* pFET forward windows, printed beside the judged figures
* The ramp window spans both up-ramps of the supply from 0 V, most of which probe_window leaves out.
let ramp_window = (time le 1u) | ((time ge 16u) & (time le 17u))
* The run window takes the stretches at 200 uA with EN high and the clock running, and counts a
* sample only once VOUT is within 2 % of its final value, the wake figure's settling band. A slow
* wake at ss then shortens the window instead of letting the ramp state into it. The last stretch,
* from 19 us, always opens, because the final value is measured there.
let at_load = ((time ge 2u) & (time le 4.5u)) | ((time ge 6.01u) & (time le 7u))
let at_load = at_load | ((time ge 9u) & (time le 11u)) | ((time ge 12u) & (time le 14.3u))
let at_load = at_load | (time ge 19u)
let run_window = at_load & (v(cathode) ge 0.98*vout_final)
.include sequence_probes.measure.spice
.endc
.end
