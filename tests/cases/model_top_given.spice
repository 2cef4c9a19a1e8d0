* given cell
.subckt given A B VSS
r1 A B 1k
.ends given
