* bulk booster

.subckt bulk_booster BN BND VBULK AUX AUXB AUXD AUXEN VDD VSS

* precharge BN
* BNB is boosted from the fall of AUX until DELAYED falls, 11 to 17 ns later, so that MP is off
* before BN rises again. A boost that lasted until AUXB fell let MP return part of BN's charge to
* VDD as BN rose. With the resistors high (ss) the delay outlasts AUXB, and RN1 ends the boost on
* the rise of AUX.
XMP VDD BNB BN VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 nf=2 ad=5.8 as=2.9 pd=21.16 ps=10.58
* MP: 20/0.9 brings BN within 4 mV of VDD inside the short boost window, on two fingers that keep
* BN's junction small
XMPB VDD BN BNB VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPB: 1/0.9 only refills BNB, and its gate is a load on BN
XCB REFILL BNB REFILL VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=7 ad=2.9 as=2.9 pd=20.58 ps=20.58
* CB: 70 um2 MOS capacitor lifts BNB by 0.76 VDD

* transfer switch
* MT is a native device in the grounded substrate, so no p-well of the booster can rise above VBULK.
* Its threshold with BN near 2VDD is 0.63 V at ss, and BND stays below the 5.5 V gate rating at ff.
XMT BN BND VBULK VSS sky130_fd_pr__nfet_05v0_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MT: 6/0.9 settles CA into CBULK with a time constant of about 8 ns at ss, a third of the AUXD
* window, and its gate is most of the load on BND

* precharge BND from BN
* X is high from the fall of AUX until DELAYED rises, so BND follows BN up as AUX rises and is free
* before AUXD lifts it.
XMS BN X BND VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MS: 2/0.9 brings BND within 20 mV of BN in 0.6 ns
XMGX BN BN X VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MGX: 0.42/2 keeps X within a threshold of BN, slowly, so that X does not kick PHASE at a cold start
XCX X PHASE X X sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* CX: 18 um2 MOS capacitor lifts X by 0.8 VDD, with its n-well on X

* reset BND
* MV pulls BND down after the transfer, while PHD is still high, until MS holds it a threshold below
* X, and MT is off before AUX falls. When PHD and PHA fall together, BND then follows BN without
* kicking either plate outside the rails.
XMV VDD RESET BND VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MV: 0.42/2 turns MT off within 3 ns, slowly enough that the held PHD only dips
XMW VDD VDD RESET VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MW: 1/0.9 diode only refills RESET, a native threshold below VDD
XCW AUXB RESET AUXB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CW: 16 um2 MOS capacitor lifts RESET by 0.87 VDD while AUXB is high

* discharge BND into BN
* MD ties BND to BN whenever VBULK is a threshold above BN, which keeps MT off after the clocks
* stop at any phase.
XMD BN VBULK BND VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MD: 1/2 is a weak backstop, so that it barely drags BND while BN dips at a cold start

* delay AUX
* The delay ends the precharge of BND (rising edge) and the boost of BNB (falling edge).
XRDLY AUX DELAYED VSS sky130_fd_pr__res_high_po w=0.35 l=80
XCDLY DELAYED VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* RDLY, CDLY: 80 kohm into 0.13 pF end the precharge 7 to 14 ns after AUX rises
* IDP, IDN: 1/0.5 inverter that squares the falling DELAYED for the refill phase
XIDP DELAYEDB DELAYED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIDN DELAYEDB DELAYED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase of X
* The booster's logic is thick oxide, because the nodes that drive CX and CB are kicked by the
* boosted nodes. Pull-ups are fed from a clock rather than stacked, so that no stack node floats
* and is lifted above VDD.
* IEP, IEN and IBP, IBN: 2/0.5 and 1/0.5 inverters, each into one gate
XIEP AUXENB AUXEN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIEN AUXENB AUXEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CIE, CIB: 18 fF each, because the sequencer's fast edges drove the light outputs of these
* inverters 0.24 V beyond the rails through their gate overlap
XCIE AUXENB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* PP, PN1 to PN3: 3/0.5 and 2/0.5 pull the 50 fF of CX down in about 1 ns
XPP PHASE DELAYED AUXEN VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPN1 PHASE AUXENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN2 PHASE DELAYED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PN3 ends the precharge at the rise of AUXD should the delay ever outlast it.
XPN3 PHASE AUXD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* refill phase
XIBP AUXBB AUXB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIBN AUXBB AUXB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIB AUXBB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XGP REFILLEN DELAYEDB AUXB VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGN1 REFILLEN DELAYEDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2 REFILLEN AUXBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP REFILL AUX REFILLEN VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN1 REFILL AUX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 REFILL DELAYEDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* GP, RP: 8/0.5 in series lift CB to 90 % within 6 ns at ss
* GN1, GN2, RN2: 1/0.5 and 2/0.5 only hold their nodes low, and RN1 stops the boost on the rise of AUX

* estimated wire loads
CWBNB BNB VSS 3f
CWX X VSS 5f
CWRESET RESET VSS 2f
CWPHASE PHASE VSS 3f
CWDELAYED DELAYED VSS 2f
CWDELAYEDB DELAYEDB VSS 1f
CWAUXENB AUXENB VSS 1f
CWAUXBB AUXBB VSS 2f
CWREFILLEN REFILLEN VSS 2f
CWREFILL REFILL VSS 3f

.ends bulk_booster
