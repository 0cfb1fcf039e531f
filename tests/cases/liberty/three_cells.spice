* three cells
.subckt top a y clk q vccd vss
x1 a vss vss vccd vccd n1 sky130_fd_sc_hd__inv_1
x2 n1 vss vss vccd vccd y sky130_fd_sc_hd__inv_1
x3 clk y vss vss vccd vccd
+ q sky130_fd_sc_hd__dfrtp_1
.ends top
