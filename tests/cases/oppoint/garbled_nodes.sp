subcircuit called with the wrong number of nodes
.subckt stage a b c
xm1 a b c c sky130_fd_pr__nfet_01v8 l=0.5 w=1
.ends
xdut n1 n2 stage
.end
