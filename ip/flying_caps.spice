* main flying capacitors

.subckt flying_caps BL PHL BR PHR VSS

* top plate on the pumped node, bottom plate on the driver
xcl BL PHL sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* CL: 100 x 100 um gives 20 pF, which gives up 5 pC a half-period at 200 uA for 0.25 V of droop
xcr BR PHR sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* CR: the mirror of CL, so both phases deliver the same charge

* estimated bottom-plate parasitics, 0.04 fF/um2 of met3 to substrate
cpl PHL VSS 0.4p
cpr PHR VSS 0.4p
.ends flying_caps
