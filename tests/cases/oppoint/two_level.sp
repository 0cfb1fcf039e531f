two-level operating-point case
* Stage transistors sit two levels down, behind an include. Sources set every bias.

.include two_level_cells.sp

VDD vdd 0 1.8
VGN gn 0 0.9
VDN nd 0 1.2
VGP gp 0 0.6
VDP pd 0 0.6
VDT td 0 0.05

* Wrapper around the stage
XDUT vdd gn nd gp pd 0
+ Wrapper

* Triode device at the top level
XMT td vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at the rail

.tran 1n 10n
.control
run
quit
.endc
.end
