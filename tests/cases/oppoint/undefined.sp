instance of an undefined subcircuit
xdut a b c comparator
.end
