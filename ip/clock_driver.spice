* clock driver front stages
.subckt clock_driver IN OUT VDD VSS
* taper by about 2.5 and then 6 into the core's 6/18 um left stage (3/4 um on the right)
xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire loads
cw1 MID VSS 2f
cw2 OUT VSS 15f
.ends clock_driver
