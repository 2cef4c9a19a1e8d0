* bulk booster

.subckt bulk_booster BN BND VBULK AUX AUXB AUXD AUXEN VDD VSS

* precharge BN and its gate node BNB
* Native devices in the substrate precharge BN to the full VDD. Their threshold with
* the source at VDD is about 0.45 V, where a g5v0d10v5 nFET would need 1.2 V at ss.
XMP VDD BNB BN VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MP: 20/0.9 refills the 5 pF of CA in a few ns with 0.8 V of overdrive at ss
XMPB VDD BN BNB VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPB: 2/0.9 only refills the small BNB node, so it loads BN little
XCB AUXB BNB AUXB VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=7 ad=2.9 as=2.9 pd=20.58 ps=20.58
* CB: 70 um2 MOS capacitor (about 0.21 pF) lifts BNB by 0.75 VDD against the MP gate,
* and with CY stays within the 0.3 pF that AUXB can drive

* transfer switch and p-well body select
XMT BN BND VBULK PWT sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MT: 20/0.5 settles CA into CBULK in about 5 ns at ss. A wider MT needs a larger CD,
* whose precharge from BN costs BN swing.
* PWT is switched, not cross-coupled. MBF ties it to BN from the fall of AUX until
* BN has risen to within a threshold of VBULK, and at rest. It then floats below
* VBULK, which costs MT some body effect. A cross-coupled pair, or a switch to VBULK,
* drags PWT above X, Y and BND when BN first rises from a cold start.
XMBF BN Y PWT PWT sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MBF: 10/0.5 moves the 0.15 pF of PWT at the 0.6 V/ns of the BN edge
XMY BN BND Y PWT sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MY: 1/0.5 resets the 0.1 pF of Y to BN while BND is boosted
XCY Y AUXB Y Y sky130_fd_pr__pfet_g5v0d10v5 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* CY: 30 um2 MOS capacitor (about 0.09 pF) lifts Y to about BN + 0.75 VDD while
* AUXB is high. Its n-well rides on Y, so no clocked p-well sits in the deep n-well.

* gate boost of MT
* MS passes the whole BN level into BND while X sits one VDD above BN. MX resets X
* to BN while AUXD lifts BND, so MS is off and BND is free to rise toward 3VDD.
XMS BN X BND PWT sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MS: 10/0.5 charges the 0.6 pF of BND to BN within 5 ns at ss
XMX BN BND X PWT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MX: 2/0.5 only resets the 0.15 pF of X
XCX X PHASE X X sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* CX: 50 um2 MOS capacitor (about 0.15 pF) with its n-well on X, so that X near
* 3VDD sees at most 2VDD across the oxide

* start-up helper
* The followers keep BND, X and Y within a threshold of BN while BN first rises from
* a cold start, so their junctions stay reverse-biased against PWT. They are off
* once the nodes sit at or above BN.
XMG BN BN BND PWT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGX BN BN X PWT sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGY BN BN Y PWT sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MG, MGX, MGY: 2/0.5 and 1/0.5 followers, sized to the loads of BND, X and Y

* discharge BND into BN
* MD pulls BND down to BN whenever VBULK is a threshold above BN, so MT cannot
* return VBULK into BN after the clocks stop. It is off while BN feeds VBULK.
XMD BN VBULK BND PWT sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MD: 4/0.5 discharges BND within a few ns

* phase of X
* PHASE is AUXEN and not AUXD. Only its rise after AUXD is slowed, by about 5 ns,
* so that BND has fallen and MX is off before X is lifted. The rise with AUXEN is
* fast and lifts X before BN first rises.
XSP SLOW AUXD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* SP: 0.42/1, the weak pull-up that sets the delay into CSLOW
* A long-channel pull-up alone coupled AUXD's falling edge into SLOW and drove it 0.54 V below
* VSS, so the delay now comes from a shorter device into a capacitor.
XCSLOW SLOW VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XSN SLOW AUXD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* SN: 0.5/0.15, fast fall of SLOW when AUXD rises
XGP1 PHASEB SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP2 PHASEB AUXEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN1 PHASEB SLOW NANDMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2 NANDMID AUXEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* G: minimum NAND
XIP PHASE PHASEB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN PHASE PHASEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I: 4/2 drives the 0.15 pF of CX with about 1 ns edges

* bleed PWT
* Before the clocks start nothing else defines PWT, and a p-well held only by junctions
* stalls the simulator and could float up in silicon. 1 Mohm costs 2 to 4 uA from BN.
XRPW PWT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000

* deep n-well junctions
* One deep n-well on VBULK holds PWT alone.
* The p-well junction is a kit diode of token area, so that the probes rate it, with its
* 300 um2 of capacitance as a plain capacitor. At full area both the pw2dn and the pw2nd
* models stall ngspice's time step while the supply ramps. A forward bias that the probes
* pass (0.25 V at most) conducts next to nothing, so the missing current changes no result.
XDPT PWT VBULK sky130_fd_pr__diode_pw2nd_05v5 area=0.01 perim=0.4
CJPT PWT VBULK 30f
XDSUB VSS VBULK sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=90

* estimated wire loads
CWBNB BNB VSS 3f
* X and Y also carry the n-well of their capacitors
CWX X VSS 8f
CWY Y VSS 6f
CWPHASE PHASE VSS 3f
CWSLOW SLOW VSS 2f
CWPHASEB PHASEB VSS 1f
CWNANDMID NANDMID VSS 1f

.ends bulk_booster
