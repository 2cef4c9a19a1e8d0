test pump bench that already runs to 7 us
vdd vdd 0 1.8
iload cathode rx pwl(0 0 0.2u 200u)
.control
tran 0.5n 7u
meas tran settled when v(cathode)=1 cross=last
let pout = v(cathode)*200u
.endc
.end
