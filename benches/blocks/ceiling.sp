boapump current ceiling of the drawn core, VOUT held
* The core runs as in run, with VOUT held by a source at 2.0, 2.4 and 2.8 V, so the source takes
* all that the transfer switches deliver. The last stroke of the 2.8 V run gives BL's lowest level
* while it is lifted, BR's level then, and the body bias of ML2; two lone pFETs of ML2's kind give
* its threshold at 0 and 0.4 V of body bias, from a slow gate ramp on nodes of their own.

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* main clocks, 20 MHz in antiphase through 50 ohm into kit buffers
vmain main0 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rmain main0 main1 50
xbmain main1 0 0 vbench vbench mainf sky130_fd_sc_hd__buf_4
vmainb mainb0 0 pulse({vdd} 0 10n 1n 1n 24n 50n)
rmainb mainb0 mainb1 50
xbmainb mainb1 0 0 vbench vbench mainbf sky130_fd_sc_hd__buf_4

* aux clocks between refresh bursts, blocking on, hold released
xbauxf 0 0 0 vbench vbench auxf sky130_fd_sc_hd__buf_1
xbauxbf 0 0 0 vbench vbench auxbf sky130_fd_sc_hd__buf_1
xbauxdf 0 0 0 vbench vbench auxdf sky130_fd_sc_hd__buf_1
xbblock vbench 0 0 vbench vbench block sky130_fd_sc_hd__buf_1
xbhold 0 0 0 vbench vbench hold sky130_fd_sc_hd__buf_1

xdut vdd 0 cathode vbulk bl br phl phr pha phab phd mainf mainbf auxf auxbf auxdf block hold pump_core

* flying capacitors, top plate on the pumped node
.include ../../ip/flying_caps.spice
xflying bl phl br phr 0 flying_caps

* VOUT held; the well's reservoir as in the analog top
vhold cathode 0 2.0
xcbulk vbulk 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=100

* booster capacitors as loads on the stopped aux plates
xca pha 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcd phd 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* estimated plate parasitics and routing of the analog top
cpa pha 0 0.1p
cpd phd 0 0.01p
cwell vbulk 0 1.5p
cwbl bl 0 0.1p
cwbr br 0 0.1p
cwab phab 0 0.02p

* lone pFETs of ML2's kind, 10/0.5, source 2.9 V, drain 50 mV below, gate ramped down
* The threshold is the source-gate voltage at 100 nA x W/L, 2 uA.
vtg tg 0 pwl(0 2.9 2u 1.4)
vts0 ts0 0 2.9
vtd0 td0 0 2.85
xtp0 td0 tg ts0 ts0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
vts4 ts4 0 2.9
vtb4 tb4 0 3.3
vtd4 td4 0 2.85
xtp4 td4 tg ts4 tb4 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5

* a lone CL on a 1 V/us ramp, whose current gives its capacitance at the corner
vtc tc 0 pwl(0 0 2u 2)
xtc tc 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* start near the running levels
.ic v(vbulk)={1.97*vdd} v(bl)={vdd} v(br)={1.9*vdd}

.control
save v(bl) v(br) v(vbulk) v(phl) v(vdd) i(vhold) i(vtd0) i(vtd4) i(vtc) v(tg)

* current delivered over the last 10 cycles at each held level
tran 0.2n 2u uic
meas tran held_2v0 avg i(vhold) from=1.5u to=2u
let ceiling_2v0_ua = held_2v0*1e6
print ceiling_2v0_ua

alter vhold dc=2.4
tran 0.2n 2u uic
meas tran held_2v4 avg i(vhold) from=1.5u to=2u
let ceiling_2v4_ua = held_2v4*1e6
print ceiling_2v4_ua

alter vhold dc=2.8
tran 0.2n 2u uic
meas tran held_2v8 avg i(vhold) from=1.5u to=2u
let ceiling_2v8_ua = held_2v8*1e6
print ceiling_2v8_ua

* the last stroke of BL: PHL high from 1.911 to 1.936 us
meas tran bl_top_v max v(bl) from=1.911u to=1.936u
meas tran bl_low_v min v(bl) from=1.915u to=1.935u
meas tran br_low_v find v(br) at=1.934u
meas tran vbulk_v find v(vbulk) at=1.934u
meas tran i_end find i(vhold) at=1.934u
let stroke_end_ua = i_end*1e6
let vbs_v = vbulk_v-bl_low_v
let window_v = bl_low_v-br_low_v
print stroke_end_ua vbs_v window_v

meas tran tg0 find v(tg) when i(vtd0)=2u rise=1 td=0.2u
meas tran tg4 find v(tg) when i(vtd4)=2u rise=1 td=0.2u
let vtp_vbs0_v = 2.9-tg0
let vtp_vbs04_v = 2.9-tg4
print vtp_vbs0_v vtp_vbs04_v

* BL's lowest level predicted as BR's level plus the threshold at the stroke's body bias, the
* threshold taken on the line through its values at 0 and 0.4 V of body bias
let vtp_stroke_v = vtp_vbs0_v+(vtp_vbs04_v-vtp_vbs0_v)*vbs_v/0.4
let bl_low_predicted_v = br_low_v+vtp_stroke_v
print vtp_stroke_v bl_low_predicted_v

* the ceiling's equation, 2fC(VDD - |Vtp|), at 20 MHz with the threshold of the stroke
meas tran cl_a avg i(vtc) from=0.5u to=1.5u
meas tran vdd_v avg v(vdd) from=1.5u to=2u
let cl_pf = abs(cl_a)*1e6
let ceiling_equation_ua = 2*20e6*cl_pf*1e-12*(vdd_v-vtp_stroke_v)*1e6
print cl_pf ceiling_equation_ua
.endc
.end
