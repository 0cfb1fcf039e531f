* Stage and wrapper for the two-level case

.SUBCKT Stage vdd gn nd gp pd vss
XMN nd gn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1
XMP pd gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sized for about the same current
XR1 nd vss vss sky130_fd_pr__res_high_po_0p35 L=3.5 mult=1
.ENDS Stage

.subckt wrapper vdd gn nd gp pd vss
xcore vdd gn nd gp pd vss stage
.ends wrapper
