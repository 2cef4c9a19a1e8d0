* The cells of bench trips
* power_good
.subckt power_good VOUT VREF PGOOD VDD VSS
.ends
