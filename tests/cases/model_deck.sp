model deck title
vdd vdd 0 {vdd}
iload vdd 0 {load}
.end
