test pump bench with two load sources
vdd vdd 0 1.8
iload cathode rx pwl(0 0 0.2u 200u)
iload2 cathode rx pwl(0 0 0.2u 200u)
.control
tran 0.5n 5u
let pout = v(cathode)*200u
.endc
.end
