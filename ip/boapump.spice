* boapump analog top
.include pump_core.spice
.include flying_caps.spice
.include bulk_booster.spice
.include clock_driver.spice
.include power_good.spice
.include supervisor.spice
.include ../rtl/sequencer_cosim.spice

.subckt boapump VDD VSS EN CLK VREF VOUT PGOOD

* sequencing
xsup CLK RSTB VDD VSS supervisor
xseq CLK EN RSTB PGOOD MAIN MAINB AUX AUXB AUXD AUXEN BLOCK HOLD VDD VSS sequencer
xpg VOUT VREF EN RSTB PGOOD VDD VSS power_good

* clock front stages
xfm MAIN MAINF VDD VSS clock_driver
xfmb MAINB MAINBF VDD VSS clock_driver
xfa AUX AUXF VDD VSS clock_driver
xfab AUXB AUXBF VDD VSS clock_driver
xfd AUXD AUXDF VDD VSS clock_driver

* doubler core and bulk booster
xcore VDD VSS VOUT VBULK BL BR PHL PHR PHA PHAB PHD MAINF MAINBF AUXF AUXBF AUXDF BLOCK HOLD pump_core
xboost BN BND VBULK AUXF AUXBF AUXDF AUXEN VDD VSS bulk_booster

* flying capacitors, top plate on the pumped node
xflying BL PHL BR PHR VSS flying_caps
xca BN PHA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* CD is 18 fF: BND only needs to lift the 6/0.9 native MT, and every femtofarad of CD is charge
* that BN loses each cycle
xcd BND PHD sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* reservoirs
xcout VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=5
xcbulk VBULK VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=100

* estimated bottom-plate parasitics, 0.04 fF/um2 of met3 to substrate
cpa PHA VSS 0.1p
cpd PHD VSS 0.4f
* estimated n-well capacitance of the pFETs on VBULK
cwell VBULK VSS 1.5p
* estimated top-level routing
cwbl BL VSS 0.1p
cwbr BR VSS 0.1p
cwbn BN VSS 0.05p
cwout VOUT VSS 0.2p
cwab PHAB VSS 0.02p
* routing from the sequencer's output buffers to the clock drivers and the core
* The top has no layout, so each line adds an estimated 20 fF of top-level wire (about 100 um of
* met1) to the sequencer's routed port net from 6_final.spef (0.51 to 1.84 fF).
cwmain MAIN VSS 20.75f
cwmainb MAINB VSS 20.66f
cwaux AUX VSS 20.57f
cwauxb AUXB VSS 20.67f
cwauxd AUXD VSS 21.84f
cwauxen AUXEN VSS 20.64f
cwblock BLOCK VSS 20.51f
cwhold HOLD VSS 20.60f
.ends boapump
