probe case with a wrong node count
.subckt pair a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
xdut n1 n2 n3 pair
.end
