* given and other in one file
.subckt given A B VSS
r1 A B 1k
.ends given
.subckt extra A VSS
r1 A VSS 1k
.ends extra
