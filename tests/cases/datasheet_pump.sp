test pump bench
.include ../ip/boapump.spice

vdd vdd 0 pwl 0 0 0.2u {vdd}
vrx rx 0 0.9
iload cathode rx pwl(0 0 0.2u 200u)
xdut vdd 0 cathode boapump

.control
tran 0.5n 5u
meas tran vout avg v(cathode) from=4u to=5u
let threshold = 0.98*vout
meas tran settled when v(cathode)=$&threshold cross=last
let pout = v(cathode)*200u
let pin = -v(vdd)*i(vdd)
.endc
.end
