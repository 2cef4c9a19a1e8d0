* bulk booster block bench

.include ../../ip/bulk_booster.spice

* supplies
VDD vdd 0 {vdd}
VDRV vddrv 0 {vdd}

* sequencer clocks, 12 aux cycles after 100 ns of rest
* AUX is high for 75 ns, AUXD from 25 to 50 ns, AUXB for the last 25 ns of each period.
VAUX aux_src 0 PULSE(0 {vdd} 100n 1n 1n 74n 100n 12)
VAUXB auxb_src 0 PULSE(0 {vdd} 175n 1n 1n 24n 100n 12)
VAUXD auxd_src 0 PULSE(0 {vdd} 125n 1n 1n 24n 100n 12)
VAUXEN auxen_src 0 PWL(0 0 100n 0 101n {vdd} 1300n {vdd} 1301n 0)
RAUX aux_src aux 1k
RAUXB auxb_src auxb 1k
RAUXD auxd_src auxd 1k
RAUXEN auxen_src auxen 1k

* complements that feed the plate drivers
VAUXN auxn_src 0 PULSE({vdd} 0 100n 1n 1n 74n 100n 12)
VAUXDN auxdn_src 0 PULSE({vdd} 0 125n 1n 1n 24n 100n 12)
RAUXN auxn_src auxn 1k
RAUXDN auxdn_src auxdn 1k

* plate drivers, sized for about 3 ns edges
XCAP plate_a auxn vddrv vddrv sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCAN plate_a auxn 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XCDP plate_d auxdn vddrv vddrv sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCDN plate_d auxdn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flying capacitors with bottom-plate parasitics of 0.04 fF/um2
XCA bn plate_a sky130_fd_pr__cap_mim_m3_1 w=50 l=50
CPA plate_a 0 100f
XCD bnd plate_d sky130_fd_pr__cap_mim_m3_1 w=16 l=16
CPD plate_d 0 10f

* estimated wire loads of the routing to CA and CD
CWBN bn 0 10f
CWBND bnd 0 5f

* bulk reservoir and the well capacitance of the main pump
XCBULK vbulk 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
XCWELL vbulk 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* booster under test
X1 bn bnd vbulk aux auxb auxd auxen vdd 0 bulk_booster

* start from rest with VBULK at VDD
* The kit's well diodes have a near-zero series resistance that defeats the
* operating point, so the run starts from initial conditions.
.ic v(vbulk)={vdd}
.tran 0.1n 1600n uic
.control
run

* boost and hold
meas tran vbulk_boost_v find v(vbulk) at=1100n
meas tran vbulk_end_v find v(vbulk) at=1600n
meas tran vbulk_hold_v find v(vbulk) at=1300n
let shortfall = 2*v(vdd) - v(vbulk)
meas tran vbulk_shortfall_v find shortfall at=1100n
meas tran bnd_stop_v find v(bnd) at=1500n
meas tran bn_stop_v find v(bn) at=1500n

* ratings and junctions
let mt_gate = v(bnd) - min(v(bn), v(vbulk))
meas tran mt_gate_max_v max mt_gate
meas tran bnd_max_v max v(bnd)
meas tran x_max_v max v(x1.x)
let ms_gate = v(x1.x) - min(v(bn), v(x1.pwt))
meas tran ms_gate_max_v max ms_gate
let mbf_gate = v(x1.y) - min(v(bn), v(x1.pwt))
meas tran mbf_gate_max_v max mbf_gate
let cd_across = v(bnd) - v(plate_d)
meas tran cd_across_max_v max cd_across
let cx_across = v(x1.x) - v(x1.phase)
meas tran cx_across_max_v max cx_across
let gate_worst = max(max(mt_gate, ms_gate), max(mbf_gate, cx_across))
meas tran gate_worst_v max gate_worst
let pw_dnw = v(x1.pwt) - v(vbulk)
meas tran pw_dnw_forward_v max pw_dnw
let nplus_low = min(min(v(bn), v(vbulk)), min(v(bnd), min(v(x1.x), v(x1.y))))
let pwt_nplus = v(x1.pwt) - nplus_low
meas tran pwt_junction_forward_v max pwt_nplus
meas tran bn_min_v min v(bn)
let rating_margin_v = min(5.5 - gate_worst_v, 5.0 - cd_across_max_v)
print rating_margin_v

* supply current with the clocks stopped
meas tran stop_supply_a avg i(VDD) from=1400n to=1600n
let stop_current_na = -1e9*stop_supply_a
print stop_current_na
.endc
.end
