* power-good detector
.subckt power_good VOUT VREF EN RSTB PGOOD VDD VSS

* divide VOUT by 26/12
* Every unit is the same strip, so the ratio holds over process and temperature.
xr1 DIV1 VSS VSS sky130_fd_pr__res_high_po w=1 l=58 ; 19.2 kohm, 58 um2, so the ratio holds 0.06 % at one sigma
xr2 DIV2 DIV1 VSS sky130_fd_pr__res_high_po w=1 l=58
xr3 DIV3 DIV2 VSS sky130_fd_pr__res_high_po w=1 l=58
xr4 DIV4 DIV3 VSS sky130_fd_pr__res_high_po w=1 l=58
xr5 DIV5 DIV4 VSS sky130_fd_pr__res_high_po w=1 l=58
xr6 DIV6 DIV5 VSS sky130_fd_pr__res_high_po w=1 l=58
xr7 DIV7 DIV6 VSS sky130_fd_pr__res_high_po w=1 l=58
xr8 DIV8 DIV7 VSS sky130_fd_pr__res_high_po w=1 l=58
xr9 DIV9 DIV8 VSS sky130_fd_pr__res_high_po w=1 l=58
xr10 DIV10 DIV9 VSS sky130_fd_pr__res_high_po w=1 l=58
xr11 DIV11 DIV10 VSS sky130_fd_pr__res_high_po w=1 l=58
xr12 SENSE DIV11 VSS sky130_fd_pr__res_high_po w=1 l=58
xr13 DIV13 SENSE VSS sky130_fd_pr__res_high_po w=1 l=58
xr14 DIV14 DIV13 VSS sky130_fd_pr__res_high_po w=1 l=58
xr15 HYST DIV14 VSS sky130_fd_pr__res_high_po w=1 l=58 ; bypassed while PGOOD is high
xr16 DIV16 HYST VSS sky130_fd_pr__res_high_po w=1 l=58
xr17 DIV17 DIV16 VSS sky130_fd_pr__res_high_po w=1 l=58
xr18 DIV18 DIV17 VSS sky130_fd_pr__res_high_po w=1 l=58
xr19 DIV19 DIV18 VSS sky130_fd_pr__res_high_po w=1 l=58
xr20 DIV20 DIV19 VSS sky130_fd_pr__res_high_po w=1 l=58
xr21 DIV21 DIV20 VSS sky130_fd_pr__res_high_po w=1 l=58
xr22 DIV22 DIV21 VSS sky130_fd_pr__res_high_po w=1 l=58
xr23 DIV23 DIV22 VSS sky130_fd_pr__res_high_po w=1 l=58
xr24 DIV24 DIV23 VSS sky130_fd_pr__res_high_po w=1 l=58
xr25 DIV25 DIV24 VSS sky130_fd_pr__res_high_po w=1 l=58
xr26 VOUT DIV25 VSS sky130_fd_pr__res_high_po w=1 l=58

* bypass one unit for hysteresis
* The switch is off while PGOOD is low, so it moves only the falling trip (25/12 instead of 26/12).
* It sits three units above SENSE, where its source at 1.4 V gives it gate drive and the divider
* filters its charge injection. Its well is on HYST, the higher end, so no junction forward-biases.
xmbypass DIV14 BYPASSB HYST HYST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 3 to 5 kohm against the 19.2 kohm unit

* bias from VDD
xrb1 VDD BIAS1 VSS sky130_fd_pr__res_high_po w=0.35 l=320 ; four strips of 320 kohm, about 1 uA
xrb2 BIAS1 BIAS2 VSS sky130_fd_pr__res_high_po w=0.35 l=320
xrb3 BIAS2 BIAS3 VSS sky130_fd_pr__res_high_po w=0.35 l=320
xrb4 BIAS3 NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=320
xmbias NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half the tail width

* compare SENSE with VREF
* The pair is 5 V class because SENSE reaches 2.06 V when VOUT is at 4.3 V. SENSE drives the
* diode side, so the swing of DECISION couples back only into VREF, which xcref holds.
xmtail TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2 uA, weak inversion, saturated down to 0.15 V
xmsense MIRROR SENSE TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 32 um2, 2 mV pair offset at one sigma
xmref DECISION VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xmsense
* 200 fF on VREF, 2 ns behind the 10 kohm of its source
* Without it DECISION's edges kick VREF through xmref, and at tt, 1.62 V and -20 C the pump bench
* stopped at a clock edge with the time step too small at the reference's source.
xcref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmload MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 24 um2, needs 1.2 V of gate drive at ss -20 C, leaving the pair 0.3 V
xmout DECISION MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmload

* amplify the decision
xmstage DETECT DECISION VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, so DECISION stays light and slews fast
xmsink SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; half of xmbias, 0.5 uA
* Cut the sink while DECISION is low. Without bias the sink outlasts xmstage below about 0.9 V of
* supply and reads power-good, in each ramp and collapse. At the trip DECISION is far above the
* threshold of xmcut, so the trip does not move.
xmcut DETECT DECISION SINK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, passes 0.5 uA with 0.3 V of overdrive and adds under 1 fF to DECISION

* hold off while disabled or in reset
* OFF is VDD whenever EN or RSTB is low. With either input low its pull-up has the whole supply as
* gate drive and its nFET stack has none, so OFF follows VDD up from 0 V before any bias exists.
xmoffn1 OFF EN OFFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, OFF drives two gates
xmoffn2 OFFN RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmoffp1 OFF EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, each alone lifts OFF
xmoffp2 OFF RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* drive PGOOD
* A high OFF turns on xmpoff and cuts the pull-up stack, so PGOOD is held low without a fight
* whatever DETECT does while the comparator has no bias.
xmpn PGOOD DETECT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, so its overlap kicks DETECT little when xmpoff pulls PGOOD down
xmpoff PGOOD OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; PGOOD low within 0.8 ns of EN or RSTB falling
* xmpp sits next to VDD, so that PGOOD's fall when OFF rises reaches DETECT only through the small
* overlap of xmpn. With xmpp's drain on PGOOD that fall kicked DETECT, held low only by the sink,
* 0.18 V below VSS at ff.
xmpp PULLUP DETECT VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; two in series act as the 1.3 um pull-up of one
xmpoffp PGOOD OFF PULLUP VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; matches xmpp
* 20 fF on PGOOD: early in a ramp the supply lifts PGOOD through the pull-up's drain junctions
* before OFF can hold it low. Without it PGOOD reached 0.12 V in the ramp with EN high at ff and
* 1.62 V, above half the supply for 0.05 ns.
xcpgood PGOOD VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* 20 fF on DETECT, which divides what is left of that kick
xcdetect DETECT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* drive the bypass gate
xmgn BYPASSB PGOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 20 fF of gate
xmgp BYPASSB PGOOD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, twice the nFET

* couple PGOOD back into SENSE
* Without it, the charge that xmbypass injects as it turns on pulls SENSE back below VREF and
* PGOOD toggles several times at each trip. 9 fF is already enough at every corner.
xcspeed PGOOD SENSE sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, four times the least that works

* add estimated wire loads
csense SENSE VSS 10f
chyst HYST VSS 5f
cdiv1 DIV1 VSS 2f
cdiv2 DIV2 VSS 2f
cdiv3 DIV3 VSS 2f
cdiv4 DIV4 VSS 2f
cdiv5 DIV5 VSS 2f
cdiv6 DIV6 VSS 2f
cdiv7 DIV7 VSS 2f
cdiv8 DIV8 VSS 2f
cdiv9 DIV9 VSS 2f
cdiv10 DIV10 VSS 2f
cdiv11 DIV11 VSS 2f
cdiv13 DIV13 VSS 2f
cdiv14 DIV14 VSS 2f
cdiv16 DIV16 VSS 2f
cdiv17 DIV17 VSS 2f
cdiv18 DIV18 VSS 2f
cdiv19 DIV19 VSS 2f
cdiv20 DIV20 VSS 2f
cdiv21 DIV21 VSS 2f
cdiv22 DIV22 VSS 2f
cdiv23 DIV23 VSS 2f
cdiv24 DIV24 VSS 2f
cdiv25 DIV25 VSS 2f
cbias1 BIAS1 VSS 2f
cbias2 BIAS2 VSS 2f
cbias3 BIAS3 VSS 2f
cnbias NBIAS VSS 5f
ctail TAIL VSS 3f
cmirror MIRROR VSS 3f
cdecision DECISION VSS 3f
cdetect DETECT VSS 3f
csink SINK VSS 1f
cbypassb BYPASSB VSS 4f
coff OFF VSS 3f
coffn OFFN VSS 1f
cpullup PULLUP VSS 1f
.ends power_good
