subcircuit with no .ends
.subckt stage a b c
xm1 a b c c sky130_fd_pr__nfet_01v8 l=0.5 w=1
.end
