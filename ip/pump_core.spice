* boapump drawn core
* The core is written flat, so that its extracted netlist keeps these net names for the probes.
.subckt pump_core VDD VSS VOUT VBULK BL BR PHL PHR PHA PHAB PHD MAINF MAINBF AUXF AUXBF AUXDF BLOCK HOLD

* precharge, native in the substrate
* 12 um: 400 ohm at ss -20 C, so CL recharges with an 8 ns time constant, a third of the half-period.
* Narrower than it could be on purpose: at ss with VOUT held at 2.4 V the core delivered 332 uA,
* against 292 uA at 40 um and 327 uA at 8 um, likely because the low node recharges more slowly
* and so holds the transfer pFET's gate low for longer in the stroke.
xml1 VDD BR BL VSS sky130_fd_pr__nfet_05v0_nvt w=12 l=0.9 nf=4 ad=1.74 as=2.61 pd=9.16 ps=13.74
xmr1 VDD BL BR VSS sky130_fd_pr__nfet_05v0_nvt w=12 l=0.9 nf=4 ad=1.74 as=2.61 pd=9.16 ps=13.74

* transfer to VOUT
* 100 um: 190 ohm at ss -20 C, 3.2 ns into CL in series with COUT
xml2 VOUT BR BL VBULK sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=60 ps=72
xmr2 VOUT BL BR VBULK sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=60 ps=72

* bulk blocking and bulk switch
* The blocking switch sits on the BL side, so that while blocked the middle node hangs from VBULK
* through ML3 and does not charge to the peaks of BL.
* 10 um each: with blocking on in every state but rest, they only let VBULK follow BL or BR up in rest
xml4 BLX BSC BL VBULK sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
xml3 VBULK BR BLX VBULK sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
xmr4 BRX BSC BR VBULK sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
xmr3 VBULK BL BRX VBULK sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
* middle nodes held to VBULK
* While blocked, the opposite node's edge kicked BLX 0.26 V above VBULK through the gate overlap of
* ML3. 100 fF to VBULK divides that kick by about seven.
xclx BLX VBULK sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrx BRX VBULK sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* hold switch, native, gated by HOLDH
* 20 um: 0.1 V at 200 uA once HOLDH reaches VBULK
xmh VDD HOLDH VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 nf=2 ad=2.9 as=5.8 pd=12.6 ps=25.2

* return BL and BR to VDD in boost
* A clock pause or a disable can leave BL or BR stranded up to 0.9 V above VDD, and the first
* main edge after the boost would then slam it into VDD through ML1 or MR1.
* 4 um: 20 pF back to VDD well within the 1 us boost
xmlr VDD HOLDH BL VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrr VDD HOLDH BR VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rest tie
* A native follower only lifts VBULK toward VDD and never pulls it down, so in rest VBULK falls
* only with the highest diffusion of its well. No p+ on VDD sits in the VBULK well.
* 40 um: VBULK trails a 1.8 V/us supply ramp by 0.37 V at tt and 0.41 V at ss, with the 21 uA that
* CBULK and the well draw; a 10 um follower trailed by 0.43 V and 0.46 V
xmt VDD VDD VBULK VSS sky130_fd_pr__nfet_05v0_nvt w=40 l=0.9 nf=4 ad=5.8 as=8.7 pd=24.6 ps=31.2

* blocking shifter, BSC from 0 to VBULK
* BSC follows BLOCK and BSCB is its complement, both swinging 0..VBULK.
* input stage, thick oxide
* BLOCK comes from a kit output cell that overshoots the 1.98 V supply at ff, and BLOCK's edge and
* the flipping latch kick BSBI beyond both rails, so a 1.8 V stage here was stressed past its
* rating at its input and at its output.
* 2/4 um: with the 20 fF load, BSBI and HSHI stay within 0.12 V of the rails at ff and 0.17 V at
* ss, inside the junctions' 0.25 V forward limit
xsbin BSBI BLOCK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbip BSBI BLOCK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 fF on BSBI: the drawn BLOCK wire couples about 7 fF into it, and the stage alone still let it
* swing 0.1 V beyond the rails at ff
xsbc3 BSBI VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* pull-downs see VBULK, so thick oxide; 2 um beats the 1 um latch at ss
xsbn1 BSCB BLOCK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsbn2 BSBL BSBI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
* weak cross-coupled latch
xsbp1 BSCB BSBL VBULK VBULK sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=2 ps=2
xsbp2 BSBL BSCB VBULK VBULK sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=2 ps=2
* output stage
* The pull-down goes to VSS. A native floor at VDD left BSC and HOLDH floating in rest while VBULK
* sat below VDD, and HOLDH drifted above VBULK. 2/0.5 up and 1/0.5 down, because BSC only moves at
* enable and disable, into the gates of ML4 and MR4.
xsbp3 BSC BSCB VBULK VBULK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsbn3 BSC BSCB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch nodes loaded to 20 fF each, because the full VBULK swing of one node kicked the other
* 0.46 V below VSS through the latch pFET's gate capacitance
xsbc1 BSCB VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xsbc2 BSBL VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* hold shifter, HOLDH from 0 to VBULK, the same circuit
xshin HSHI HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xship HSHI HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshc3 HSHI VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=2
xshn1 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xshn2 HSHL HSHI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xshp1 HOLDB HSHL VBULK VBULK sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=2 ps=2
xshp2 HSHL HOLDB VBULK VBULK sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=2 ps=2
xshp3 HOLDH HOLDB VBULK VBULK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xshn3 HOLDH HOLDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshc1 HOLDB VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xshc2 HSHL VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* main drivers, last two stages
* 24/72 um: the plate held high droops little under a stroke's current, which the ceiling of
* 2fC(VDD - |Vtp|) feels directly; CL's plate rises 10 to 90 % in 5.2 ns at ss
* 6/18 um: the left first stage drives the last stage's 96 um of gate at the same edge rate
xdl1n DL MAINF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdl1p DL MAINF VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xdl2n PHL DL VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdl2p PHL DL VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
* right first stage, 3/4 um
* At ff MAINB falls 0.15 ns before MAIN rises at the sequencer's outputs. BL and BR couple through
* the gates of ML1, ML2, MR1 and MR2, so the plate that moves late is kicked beyond its rail
* through CL or CR by the other's edge: with 6/18 um here PHL went to -0.05 V. The weaker pull-up
* delays PHR's fall by 0.17 ns, and PHL then stays within 0.026 V of the rails, as every fast
* 1.8 V node here does at ff. The stage is sized for that skew of the routed sequencer's cells.
xdr1n DR MAINBF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdr1p DR MAINBF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdr2n PHR DR VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdr2p PHR DR VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58

* auxiliary drivers, last two stages, thick oxide
* At ff each 1.8 V stage here went up to 0.04 V beyond its 1.98 V rating: AUXF, AUXBF and AUXDF
* overshoot the supply, and each stage's input edge feeds through its gate overlap into its output,
* most into the 18 fF of PHD. Thick oxide is rated 5.5 V, which leaves only the junctions' limit.
* 3/9 um: DA, DB and DD switch in 0.6 ns at ff and 1.0 ns at ss, 10 to 90 %
* 12/36 um: PHA switches in 0.4 ns at ff and 0.8 ns at ss, against 0.2 ns at ff for the thin
* 4/12 um stage
xda1n DA AUXF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xda1p DA AUXF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xda2n PHA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xda2p PHA DA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* PHAB's stage matches PHA's, so that AUXF and AUXBF carry the same load
xdb1n DB AUXBF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdb1p DB AUXBF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdb2n PHAB DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdb2p PHAB DB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* CD stage as strong as CA stage: BND moves hard under MS and MD and kicks PHD
* At ss and 1.62 V both devices of a thick stage are off while DD crosses mid-supply, and BND's
* fall in that window takes PHD to -0.24 V, just inside the 0.25 V forward limit.
xdd1n DD AUXDF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdd1p DD AUXDF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdd2n PHD DD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdd2p PHD DD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58

.ends pump_core
