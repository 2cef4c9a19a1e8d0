bulk booster block bench
.include ../../ip/bulk_booster.spice
.include ../../ip/clock_driver.spice

* supplies
* The booster has its own source, so that its current can be read alone.
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* sequencer outputs
* A cold burst of 14 aux cycles from 0.5 us, the clocks stopped, and a warm burst of 6 cycles
* from 2.7 us. In each period AUX is high from 0 to 75 ns, AUXD from 25 to 75 ns and AUXB from
* 50 to 100 ns. AUXEN rises with the first AUX and falls 25 ns after the last AUXB.
VAUX aux_src aux_warm PULSE(0 {vdd} 500n 1n 1n 74n 100n 14)
VAUXD auxd_src auxd_warm PULSE(0 {vdd} 525n 1n 1n 49n 100n 14)
VAUXB auxb_src auxb_warm PULSE(0 {vdd} 550n 1n 1n 49n 100n 14)
VAUXW aux_warm 0 PULSE(0 {vdd} 2700n 1n 1n 74n 100n 6)
VAUXDW auxd_warm 0 PULSE(0 {vdd} 2725n 1n 1n 49n 100n 6)
VAUXBW auxb_warm 0 PULSE(0 {vdd} 2750n 1n 1n 49n 100n 6)
VAUXEN auxen_src 0 PWL(0 0 500n 0 501n {vdd} 1925n {vdd} 1926n 0 2700n 0 2701n {vdd} 3325n {vdd} 3326n 0)

* last cells and output buffers of the sequencer, as in its co-simulation netlist
XQAUX aux_src 0 0 vdd vdd aux_cell sky130_fd_sc_hd__buf_1
XQAUXB auxb_src 0 0 vdd vdd auxb_cell sky130_fd_sc_hd__buf_1
XQAUXD auxd_src 0 0 vdd vdd auxd_cell sky130_fd_sc_hd__buf_1
XQAUXEN auxen_src 0 0 vdd vdd auxen_cell sky130_fd_sc_hd__buf_1
CWQAUX aux_cell 0 10f
CWQAUXB auxb_cell 0 10f
CWQAUXD auxd_cell 0 10f
CWQAUXEN auxen_cell 0 10f
XOAUX aux_cell 0 0 vdd vdd aux sky130_fd_sc_hd__buf_2
XOAUXB auxb_cell 0 0 vdd vdd auxb sky130_fd_sc_hd__buf_2
XOAUXD auxd_cell 0 0 vdd vdd auxd sky130_fd_sc_hd__buf_2
XOAUXEN auxen_cell 0 0 vdd vdd auxen sky130_fd_sc_hd__buf_2

* routing of the top from the sequencer
CWAUX aux 0 20f
CWAUXD auxd 0 20f
CWAUXB auxb 0 20f
CWAUXEN auxen 0 20f

* clock front stages of the top
XFA aux auxf vdd 0 clock_driver
XFAB auxb auxbf vdd 0 clock_driver
XFD auxd auxdf vdd 0 clock_driver

* plate drivers
* These stand for the last two stages of pump_core's auxiliary drivers, copied device for device.
* PHAB drives only its wire, as in the top.
XDA1N da auxf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDA1P da auxf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XDA2N pha da 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDA2P pha da vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XDB1N db auxbf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDB1P db auxbf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XDB2N phab db 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDB2P phab db vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XDD1N dd auxdf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDD1P dd auxdf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XDD2N phd dd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDD2P phd dd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58

* flying capacitors and reservoir, as in the top
XCA bn pha sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD bnd phd sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBULK vbulk 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=100

* rest tie of VBULK
* This stands for pump_core's rest tie, which sets VBULK before the first boost.
XMTIE vdd vdd vbulk 0 sky130_fd_pr__nfet_05v0_nvt w=40 l=0.9 nf=4 ad=5.8 as=8.7 pd=24.6 ps=31.2

* estimated parasitics of the top and the core
CPA pha 0 0.1p
CPD phd 0 0.4f
CWAB phab 0 0.02p
CWBN bn 0 0.05p
CWELL vbulk 0 1.5p
CWBULK vbulk 0 40f

* booster under test
VBULK vbulk vbulk_pin 0
XDUT bn bnd vbulk_pin auxf auxbf auxdf auxen vddb 0 bulk_booster

* integrate with Gear's method
* The trapezoidal rule rings on the stiff plate nodes at this time step. At ff it reports plate
* overshoots of up to 0.1 V that a 20 ps step removes.
.option method=gear

* start from rest with VBULK at VDD
* The boosted nodes have no DC path, so the run starts from initial conditions and keeps no data
* from the first 300 ns, while the internal nodes settle.
.ic v(vbulk)={vdd} v(bn)={vdd} v(bnd)={vdd}
.tran 0.1n 3400n 300n uic

.control
run

* define the checks
define swing(a, b) vecmax(abs(a - b))
define above(a, b) vecmax(a - b)
define nmos(d, g, s, b, rg, rds, rr) min(min(min(rg - swing(g, s), rg - swing(g, d)), min(rg - swing(g, b), rds - swing(d, s))), min(min(0.25 - above(b, d), 0.25 - above(b, s)), min(rr - above(d, b), rr - above(s, b))))
define pmos(d, g, s, b, rg, rds, rr) min(min(min(rg - swing(g, s), rg - swing(g, d)), min(rg - swing(g, b), rds - swing(d, s))), min(min(0.25 - above(d, b), 0.25 - above(s, b)), min(rr - above(b, d), rr - above(b, s))))
define mim(t, b) 5.0 - swing(t, b)

* boost from a cold start
* The first main edge follows the tenth aux cycle, which ends at 1.5 us.
meas tran vbulk_boost_v find v(vbulk) at=1500n
let shortfall = 2 * v(vdd) - v(vbulk)
meas tran vbulk_shortfall_v find shortfall at=1500n
meas tran vbulk_stop_v find v(vbulk) at=2690n
meas tran vbulk_warm_v find v(vbulk) at=3300n

* boosted levels and phase timing in the tenth cycle
meas tran bnd_max_v max v(bnd)
meas tran x_max_v max v(xdut.x)
let phase_mid = v(xdut.phase) - 0.5 * v(vddb)
let refill_mid = v(xdut.refill) - 0.5 * v(vddb)
meas tran phase_fall_s when phase_mid=0 fall=1 td=1400n
meas tran refill_fall_s when refill_mid=0 fall=1 td=1475n
let precharge_ns = 1e9 * (phase_fall_s - 1400n)
let refill_ns = 1e9 * (refill_fall_s - 1475n)
print precharge_ns refill_ns

* discharge of BND and supply current with the clocks stopped
meas tran bnd_stop_v find v(bnd) at=2690n
meas tran bn_stop_v find v(bn) at=2690n
meas tran stop_supply_a avg i(VDDB) from=2300n to=2690n
meas tran stop_vbulk_a avg i(VBULK) from=2300n to=2690n
let stop_current_na = -1e9 * stop_supply_a
let stop_vbulk_na = 1e9 * stop_vbulk_a
print stop_current_na stop_vbulk_na

* n+ nodes of the booster against the substrate
* MT and every booster nFET sit in the grounded substrate, the only p-type body of the booster,
* so there is no p-well to rise above VBULK. A reverse-biased junction prints a negative figure.
let bn_substrate_forward_v = above(0, v(bn))
let bnd_substrate_forward_v = above(0, v(bnd))
let x_substrate_forward_v = above(0, v(xdut.x))
let bnb_substrate_forward_v = above(0, v(xdut.bnb))
let reset_substrate_forward_v = above(0, v(xdut.reset))
let vbulk_substrate_forward_v = above(0, v(vbulk))
print bn_substrate_forward_v bnd_substrate_forward_v x_substrate_forward_v bnb_substrate_forward_v
print reset_substrate_forward_v vbulk_substrate_forward_v

* plate levels
foreach plate pha phab phd
  let {$plate}_max_v = vecmax(v($plate))
  let {$plate}_min_v = vecmin(v($plate))
  print {$plate}_max_v {$plate}_min_v
end

* rating margins of the plate drivers, thick oxide as in the core, and the capacitors
let da1n_margin_v = nmos(v(da), v(auxf), 0, 0, 5.5, 10.5, 10.5)
let da1p_margin_v = pmos(v(da), v(auxf), v(vdd), v(vdd), 5.5, 10.5, 10.5)
let da2n_margin_v = nmos(v(pha), v(da), 0, 0, 5.5, 10.5, 10.5)
let da2p_margin_v = pmos(v(pha), v(da), v(vdd), v(vdd), 5.5, 10.5, 10.5)
let db1n_margin_v = nmos(v(db), v(auxbf), 0, 0, 5.5, 10.5, 10.5)
let db1p_margin_v = pmos(v(db), v(auxbf), v(vdd), v(vdd), 5.5, 10.5, 10.5)
let db2n_margin_v = nmos(v(phab), v(db), 0, 0, 5.5, 10.5, 10.5)
let db2p_margin_v = pmos(v(phab), v(db), v(vdd), v(vdd), 5.5, 10.5, 10.5)
let dd1n_margin_v = nmos(v(dd), v(auxdf), 0, 0, 5.5, 10.5, 10.5)
let dd1p_margin_v = pmos(v(dd), v(auxdf), v(vdd), v(vdd), 5.5, 10.5, 10.5)
let dd2n_margin_v = nmos(v(phd), v(dd), 0, 0, 5.5, 10.5, 10.5)
let dd2p_margin_v = pmos(v(phd), v(dd), v(vdd), v(vdd), 5.5, 10.5, 10.5)
let ca_margin_v = mim(v(bn), v(pha))
let cd_margin_v = mim(v(bnd), v(phd))
let cbulk_margin_v = mim(v(vbulk), 0)
print da1n_margin_v da1p_margin_v da2n_margin_v da2p_margin_v
print db1n_margin_v db1p_margin_v db2n_margin_v db2p_margin_v
print dd1n_margin_v dd1p_margin_v dd2n_margin_v dd2p_margin_v
print ca_margin_v cd_margin_v cbulk_margin_v
let drivers_margin_v = 100
foreach device da1n da1p da2n da2p db1n db1p db2n db2p dd1n dd1p dd2n dd2p
  let drivers_margin_v = min(drivers_margin_v, {$device}_margin_v)
end
print drivers_margin_v

* rating margins of the booster
let mp_margin_v = nmos(v(vddb), v(xdut.bnb), v(bn), 0, 5.5, 5.5, 5.5)
let mpb_margin_v = nmos(v(vddb), v(bn), v(xdut.bnb), 0, 5.5, 5.5, 5.5)
let cb_margin_v = nmos(v(xdut.refill), v(xdut.bnb), v(xdut.refill), 0, 5.5, 10.5, 10.5)
let mt_margin_v = nmos(v(bn), v(bnd), v(vbulk), 0, 5.5, 5.5, 5.5)
let ms_margin_v = nmos(v(bn), v(xdut.x), v(bnd), 0, 5.5, 5.5, 5.5)
let mgx_margin_v = nmos(v(bn), v(bn), v(xdut.x), 0, 5.5, 5.5, 5.5)
let cx_margin_v = pmos(v(xdut.x), v(xdut.phase), v(xdut.x), v(xdut.x), 5.5, 10.5, 10.5)
let mv_margin_v = nmos(v(vddb), v(xdut.reset), v(bnd), 0, 5.5, 5.5, 5.5)
let mw_margin_v = nmos(v(vddb), v(vddb), v(xdut.reset), 0, 5.5, 5.5, 5.5)
let cw_margin_v = nmos(v(auxbf), v(xdut.reset), v(auxbf), 0, 5.5, 10.5, 10.5)
let md_margin_v = nmos(v(bn), v(vbulk), v(bnd), 0, 5.5, 5.5, 5.5)
let cdly_margin_v = mim(v(xdut.delayed), 0)
let idp_margin_v = pmos(v(xdut.delayedb), v(xdut.delayed), v(vddb), v(vddb), 5.5, 10.5, 10.5)
let idn_margin_v = nmos(v(xdut.delayedb), v(xdut.delayed), 0, 0, 5.5, 10.5, 10.5)
let iep_margin_v = pmos(v(xdut.auxenb), v(auxen), v(vddb), v(vddb), 5.5, 10.5, 10.5)
let ien_margin_v = nmos(v(xdut.auxenb), v(auxen), 0, 0, 5.5, 10.5, 10.5)
let cie_margin_v = mim(v(xdut.auxenb), 0)
let pp_margin_v = pmos(v(xdut.phase), v(xdut.delayed), v(auxen), v(vddb), 5.5, 10.5, 10.5)
let pn1_margin_v = nmos(v(xdut.phase), v(xdut.auxenb), 0, 0, 5.5, 10.5, 10.5)
let pn2_margin_v = nmos(v(xdut.phase), v(xdut.delayed), 0, 0, 5.5, 10.5, 10.5)
let pn3_margin_v = nmos(v(xdut.phase), v(auxdf), 0, 0, 5.5, 10.5, 10.5)
let ibp_margin_v = pmos(v(xdut.auxbb), v(auxbf), v(vddb), v(vddb), 5.5, 10.5, 10.5)
let ibn_margin_v = nmos(v(xdut.auxbb), v(auxbf), 0, 0, 5.5, 10.5, 10.5)
let cib_margin_v = mim(v(xdut.auxbb), 0)
let gp_margin_v = pmos(v(xdut.refillen), v(xdut.delayedb), v(auxbf), v(vddb), 5.5, 10.5, 10.5)
let gn1_margin_v = nmos(v(xdut.refillen), v(xdut.delayedb), 0, 0, 5.5, 10.5, 10.5)
let gn2_margin_v = nmos(v(xdut.refillen), v(xdut.auxbb), 0, 0, 5.5, 10.5, 10.5)
let rp_margin_v = pmos(v(xdut.refill), v(auxf), v(xdut.refillen), v(vddb), 5.5, 10.5, 10.5)
let rn1_margin_v = nmos(v(xdut.refill), v(auxf), 0, 0, 5.5, 10.5, 10.5)
let rn2_margin_v = nmos(v(xdut.refill), v(xdut.delayedb), 0, 0, 5.5, 10.5, 10.5)
print mp_margin_v mpb_margin_v cb_margin_v mt_margin_v ms_margin_v mgx_margin_v cx_margin_v
print mv_margin_v mw_margin_v cw_margin_v md_margin_v cdly_margin_v idp_margin_v idn_margin_v
print iep_margin_v ien_margin_v cie_margin_v pp_margin_v pn1_margin_v pn2_margin_v pn3_margin_v
print ibp_margin_v ibn_margin_v cib_margin_v gp_margin_v gn1_margin_v gn2_margin_v rp_margin_v
print rn1_margin_v rn2_margin_v
let booster_margin_v = 100
foreach device mp mpb cb mt ms mgx cx mv mw cw md cdly idp idn
  let booster_margin_v = min(booster_margin_v, {$device}_margin_v)
end
foreach device iep ien cie pp pn1 pn2 pn3 ibp ibn cib gp gn1 gn2 rp
  let booster_margin_v = min(booster_margin_v, {$device}_margin_v)
end
foreach device rn1 rn2
  let booster_margin_v = min(booster_margin_v, {$device}_margin_v)
end
print booster_margin_v
.endc
.end
