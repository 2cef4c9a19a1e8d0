* boapump drawn core
.subckt pump_core VDD VSS VOUT VBULK BL BR PHL PHR PHA PHAB PHD MAINF MAINBF AUXF AUXBF AUXDF BLOCK HOLD REST

* precharge, native in the substrate
* 40 um: 120 ohm at ss -20 C, so CL recharges with a 2.4 ns time constant
xml1 VDD BR BL VSS sky130_fd_pr__nfet_05v0_nvt w=40 l=0.9 nf=4 ad=5.8 as=8.7 pd=24.6 ps=31.2
xmr1 VDD BL BR VSS sky130_fd_pr__nfet_05v0_nvt w=40 l=0.9 nf=4 ad=5.8 as=8.7 pd=24.6 ps=31.2

* transfer to VOUT
* 100 um: 190 ohm at ss -20 C, 3.2 ns into CL in series with COUT
xml2 VOUT BR BL VBULK sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=60 ps=72
xmr2 VOUT BL BR VBULK sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=60 ps=72

* bulk blocking and bulk switch
* The blocking switch sits on the BL side, so that while blocked the middle node hangs from VBULK
* through ML3 and never rises above it.
* 10 um each: VBULK only tracks the well and CBULK leakage in run
xml4 BLX BSC BL VBULK sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
xml3 VBULK BR BLX VBULK sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
xmr4 BRX BSC BR VBULK sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
xmr3 VBULK BL BRX VBULK sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2

* hold switch, native, gated by HOLDH
* 20 um: 0.1 V at 200 uA once HOLDH reaches VBULK
xmh VDD HOLDH VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 nf=2 ad=2.9 as=5.8 pd=12.6 ps=25.2

* rest tie, VBULK to max(VDD, VOUT)
* The native follower keeps VBULK within its threshold of a ramping VDD before the pFETs can turn on.
xmt0 VDD VDD VBULK VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 20 um each: carries the 20 uA that CBULK draws from a supply ramp of 1.8 V/us with 0.1 V lag
xmt1 RTX RESTG VDD VBULK sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4
xmt2 VBULK VOUT RTX VBULK sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4

* level shifter, blocking control
xsb BLOCK BSC BSCB VBULK VDD VSS pump_core_shifter
xsh HOLD HOLDH HOLDB VBULK VDD VSS pump_core_shifter
xsr REST RESTO RESTG VBULK VDD VSS pump_core_shifter

* main drivers, last two stages
xdl1 MAINF DL VDD VSS pump_core_inverter wn=4 wp=12
xdl2 DL PHL VDD VSS pump_core_inverter wn=16 wp=48
xdr1 MAINBF DR VDD VSS pump_core_inverter wn=4 wp=12
xdr2 DR PHR VDD VSS pump_core_inverter wn=16 wp=48

* auxiliary drivers, last two stages
xda1 AUXF DA VDD VSS pump_core_inverter wn=1 wp=3
xda2 DA PHA VDD VSS pump_core_inverter wn=4 wp=12
xdb1 AUXBF DB VDD VSS pump_core_inverter wn=1 wp=3
xdb2 DB PHAB VDD VSS pump_core_inverter wn=4 wp=12
* CD stage as strong as CA stage: BND moves hard under MS and MD and kicks PHD
xdd1 AUXDF DD VDD VSS pump_core_inverter wn=1 wp=3
xdd2 DD PHD VDD VSS pump_core_inverter wn=4 wp=12

* estimated wire loads
cwbl BL VSS 60f
cwbr BR VSS 60f
cwbsc BSC VSS 10f
cwhold HOLDH VSS 10f
cwrest RESTG VSS 10f
cwout VOUT VSS 40f
cwbulk VBULK VSS 40f
cwphl PHL VSS 30f
cwphr PHR VSS 30f
.ends pump_core

* VDD to VBULK shifter
* OUT swings VDD..VBULK and follows IN; OUTB swings 0..VBULK, inverted.
.subckt pump_core_shifter IN OUT OUTB VBULK VDD VSS
xi IN INB VDD VSS pump_core_inverter wn=0.42 wp=1
* pull-downs see VBULK, so thick oxide; 2 um beats the 1 um latch at ss
xn1 OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn2 LAT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
* weak cross-coupled latch
xp1 OUTB LAT VBULK VBULK sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=2 ps=2
xp2 LAT OUTB VBULK VBULK sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=2 ps=2
* output stage floored at VDD by a native pull-down
xp3 OUT OUTB VBULK VBULK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn3 OUT OUTB VDD VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.6 ps=4.6
* latch nodes loaded to 20 fF each, because the full VBULK swing of one node kicked the other
* 0.46 V below VSS through the latch pFET's gate capacitance
xcl1 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcl2 LAT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
.ends pump_core_shifter

* 1.8 V inverter
.subckt pump_core_inverter IN OUT VDD VSS wn=1 wp=2
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pump_core_inverter
