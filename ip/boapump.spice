* boapump analog top
.include pump_core.spice
.include bulk_booster.spice
.include clock_driver.spice
.include power_good.spice
.include supervisor.spice
.include ../rtl/sequencer_cosim.spice

.subckt boapump VDD VSS EN CLK VREF VOUT PGOOD

* sequencing
xsup CLK RSTB VDD VSS supervisor
xseq CLK EN RSTB PGOOD MAIN MAINB AUX AUXB AUXD AUXEN BLOCK HOLD VDD VSS sequencer
xpg VOUT VREF PGOOD VDD VSS power_good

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
xcl BL PHL sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcr BR PHR sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xca BN PHA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* CD is 18 fF: BND only needs to lift the 6/0.9 native MT, and every femtofarad of CD is charge
* that BN loses each cycle
xcd BND PHD sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* reservoirs
xcout VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=5
xcbulk VBULK VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=100

* estimated bottom-plate parasitics, 0.04 fF/um2 of met3 to substrate
cpl PHL VSS 0.4p
cpr PHR VSS 0.4p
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
cwmain MAIN VSS 20f
cwmainb MAINB VSS 20f
cwaux AUX VSS 20f
cwauxb AUXB VSS 20f
cwauxd AUXD VSS 20f
cwauxen AUXEN VSS 20f
cwblock BLOCK VSS 20f
cwhold HOLD VSS 20f
.ends boapump
