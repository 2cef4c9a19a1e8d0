boapump model fit, drawn core waking from VOUT = VDD at one load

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
xflying bl phl br phr 0 flying_caps

* reservoirs, COUT as five 100 x 100 um plates
xcout1 cathode 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout2 cathode 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout3 cathode 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout4 cathode 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout5 cathode 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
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
cwout cathode 0 0.2p
cwab phab 0 0.02p

* photodiode: a sink of {load} into the 0.9 V receiver input
vrx rx 0 0.9
iload cathode rx {load}
cpdiode cathode rx 1p
xdpd rx cathode sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80

* start where the hold switch leaves the core, VBULK at the booster's level
.ic v(cathode)={vdd} v(vbulk)={1.97*vdd} v(bl)={vdd} v(br)={vdd}

.control
save v(cathode)
tran 0.2n 4u uic
set wr_singlescale
wrdata wake.txt v(cathode)
.endc
.end
