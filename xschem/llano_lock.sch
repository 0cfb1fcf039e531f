v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {llano_lock headroom condition and lockout} 0 -1380 0 0 0.6 0.6 {}
C {devices/iopin.sym} 40 -1280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1250 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1220 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 -1190 0 0 {name=p4 lab=pbias}
C {devices/ipin.sym} 40 -1160 0 0 {name=p5 lab=vrefd}
C {devices/ipin.sym} 40 -1130 0 0 {name=p6 lab=bias_in}
C {devices/opin.sym} 200 -1280 0 0 {name=p7 lab=bias_ok}
C {devices/opin.sym} 200 -1250 0 0 {name=p8 lab=rearm}
T {Comparator half replica} 0 -1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -860 0 0 {name=Mtail
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -890 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -860 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 80 -830 0 1 {name=l3 sig_type=std_logic lab=cr}
C {devices/lab_pin.sym} 80 -860 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Tail unit, the comparator tail's 0.42/4 pfet on pbias, so it
leaves saturation at the same Vds,sat. About 0.15 uA at tt.} 40 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -680 0 0 {name=Mrep
W=1
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -710 0 1 {name=l5 sig_type=std_logic lab=cr}
C {devices/lab_pin.sym} 40 -680 0 0 {name=l6 sig_type=std_logic lab=vrefd}
C {devices/lab_pin.sym} 80 -650 0 1 {name=l7 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 80 -680 0 1 {name=l8 sig_type=std_logic lab=cr}
T {Pair replica at vrefd, lvt with its well on its source like
the pair. At 1/3 it runs at about ten times the pair's current
density, so its Vsg exceeds the pair's by the headroom margin.} 40 -635 0 0 0.2 0.2 {}
T {Mirror input, eight units} 500 -1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -860 0 0 {name=Mdiode1
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -890 0 1 {name=l9 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 540 -860 0 0 {name=l10 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 580 -830 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -860 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Unit 1 of 8. Every tap uses this 0.42/4 unit,
so its threshold is a count of units.} 540 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -680 0 0 {name=Mdiode2
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -710 0 1 {name=l13 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 540 -680 0 0 {name=l14 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 580 -650 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -680 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Unit 2 of 8} 540 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -500 0 0 {name=Mdiode3
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -530 0 1 {name=l17 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 540 -500 0 0 {name=l18 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 580 -470 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -500 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Unit 3 of 8} 540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -320 0 0 {name=Mdiode4
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -350 0 1 {name=l21 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 540 -320 0 0 {name=l22 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 580 -290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -320 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Unit 4 of 8} 540 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -140 0 0 {name=Mdiode5
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -170 0 1 {name=l25 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l26 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 580 -110 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -140 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Unit 5 of 8} 540 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 40 0 0 {name=Mdiode6
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 10 0 1 {name=l29 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 540 40 0 0 {name=l30 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 580 70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Unit 6 of 8} 540 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=Mdiode7
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 190 0 1 {name=l33 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 540 220 0 0 {name=l34 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 580 250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Unit 7 of 8} 540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 0 {name=Mdiode8
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=l37 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 540 400 0 0 {name=l38 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 580 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Unit 8 of 8} 540 445 0 0 0.2 0.2 {}
T {Headroom tap} 1000 -1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -860 0 0 {name=Mhead1
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -890 0 1 {name=l41 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1040 -860 0 0 {name=l42 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1080 -830 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -860 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Unit 1 of 9. Nine units against one tail unit, so h falls
once the replica carries 8/9 of the tail unit's current,
with the tail still nearly saturated.} 1040 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -680 0 0 {name=Mhead2
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -710 0 1 {name=l45 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1040 -680 0 0 {name=l46 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1080 -650 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -680 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Unit 2 of 9} 1040 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -500 0 0 {name=Mhead3
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -530 0 1 {name=l49 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1040 -500 0 0 {name=l50 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1080 -470 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Unit 3 of 9} 1040 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -320 0 0 {name=Mhead4
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -350 0 1 {name=l53 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1040 -320 0 0 {name=l54 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1080 -290 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -320 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Unit 4 of 9} 1040 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -140 0 0 {name=Mhead5
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=l57 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1040 -140 0 0 {name=l58 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1080 -110 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -140 0 1 {name=l60 sig_type=std_logic lab=vss}
T {Unit 5 of 9} 1040 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 40 0 0 {name=Mhead6
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 10 0 1 {name=l61 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1040 40 0 0 {name=l62 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1080 70 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 40 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Unit 6 of 9} 1040 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 220 0 0 {name=Mhead7
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 190 0 1 {name=l65 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1040 220 0 0 {name=l66 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1080 250 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 220 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Unit 7 of 9} 1040 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 400 0 0 {name=Mhead8
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 370 0 1 {name=l69 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l70 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1080 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {Unit 8 of 9} 1040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 580 0 0 {name=Mhead9
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 550 0 1 {name=l73 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1040 580 0 0 {name=l74 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1080 610 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 580 0 1 {name=l76 sig_type=std_logic lab=vss}
T {Unit 9 of 9} 1040 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 760 0 0 {name=Mhref
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 730 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1080 790 0 1 {name=l79 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1080 760 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {One tail unit, the current that the nine units compare against} 1040 805 0 0 0.2 0.2 {}
T {Lockout tap} 1500 -1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -860 0 0 {name=Mlock1
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -890 0 1 {name=l81 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1540 -860 0 0 {name=l82 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1580 -830 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -860 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Unit 1 of 10. Ten units against one tail unit, so l rises
once the replica carries less than 8/10 of it, at a lower
rail than the headroom tap.} 1540 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -680 0 0 {name=Mlock2
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -710 0 1 {name=l85 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1540 -680 0 0 {name=l86 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1580 -650 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -680 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Unit 2 of 10} 1540 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -500 0 0 {name=Mlock3
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -530 0 1 {name=l89 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1540 -500 0 0 {name=l90 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1580 -470 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -500 0 1 {name=l92 sig_type=std_logic lab=vss}
T {Unit 3 of 10} 1540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -320 0 0 {name=Mlock4
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -350 0 1 {name=l93 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1540 -320 0 0 {name=l94 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1580 -290 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -320 0 1 {name=l96 sig_type=std_logic lab=vss}
T {Unit 4 of 10} 1540 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -140 0 0 {name=Mlock5
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l97 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1540 -140 0 0 {name=l98 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1580 -110 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -140 0 1 {name=l100 sig_type=std_logic lab=vss}
T {Unit 5 of 10} 1540 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 40 0 0 {name=Mlock6
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 10 0 1 {name=l101 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1540 40 0 0 {name=l102 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 40 0 1 {name=l104 sig_type=std_logic lab=vss}
T {Unit 6 of 10} 1540 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=Mlock7
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l105 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l106 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l108 sig_type=std_logic lab=vss}
T {Unit 7 of 10} 1540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=Mlock8
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l109 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l110 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l112 sig_type=std_logic lab=vss}
T {Unit 8 of 10} 1540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 580 0 0 {name=Mlock9
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l113 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l114 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 580 0 1 {name=l116 sig_type=std_logic lab=vss}
T {Unit 9 of 10} 1540 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 760 0 0 {name=Mlock10
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l117 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1540 760 0 0 {name=l118 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1580 790 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 760 0 1 {name=l120 sig_type=std_logic lab=vss}
T {Unit 10 of 10} 1540 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 940 0 0 {name=Mlref
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 910 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 940 0 0 {name=l122 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l123 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1580 940 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {One tail unit, the current that the ten units compare against} 1540 985 0 0 0.2 0.2 {}
T {Fail-safe default} 2000 -1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -860 0 0 {name=Mhdef
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -890 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 -860 0 0 {name=l126 sig_type=std_logic lab=bias_in}
C {devices/lab_pin.sym} 2080 -830 0 1 {name=l127 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 2080 -860 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {Holds h high, a low rail, while the bias reports no current.
L is 0.25 um because a 0.15 um pfet leaks 57 nA/um at ff_hot,
a large part of the tap's current.} 2040 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -680 0 0 {name=Mldef
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -710 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 -680 0 0 {name=l130 sig_type=std_logic lab=bias_in}
C {devices/lab_pin.sym} 2080 -650 0 1 {name=l131 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 2080 -680 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {Holds l high, a low rail, while the bias reports no current.
Sized like Mhdef.} 2040 -635 0 0 0.2 0.2 {}
T {Headroom flag, head_ok = not h} 2500 -1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -860 0 0 {name=Mhip
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -890 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 -860 0 0 {name=l134 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 2580 -830 0 1 {name=l135 sig_type=std_logic lab=head_ok}
C {devices/lab_pin.sym} 2580 -860 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {Every logic pfet has L 0.25 um against
its leakage at ff_hot} 2540 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -680 0 0 {name=Mhin
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -710 0 1 {name=l137 sig_type=std_logic lab=head_ok}
C {devices/lab_pin.sym} 2540 -680 0 0 {name=l138 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 2580 -650 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 -680 0 1 {name=l140 sig_type=std_logic lab=vss}
T {Minimum size, drives two gates} 2540 -635 0 0 0.2 0.2 {}
T {bias_ok = bias_in and head_ok} 3000 -1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -860 0 0 {name=Ma1p
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -890 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3040 -860 0 0 {name=l142 sig_type=std_logic lab=bias_in}
C {devices/lab_pin.sym} 3080 -830 0 1 {name=l143 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 3080 -860 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {Minimum width, L 0.25 um against leakage} 3040 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -680 0 0 {name=Ma2p
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -710 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3040 -680 0 0 {name=l146 sig_type=std_logic lab=head_ok}
C {devices/lab_pin.sym} 3080 -650 0 1 {name=l147 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 3080 -680 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {Sized like Ma1p} 3040 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -500 0 0 {name=Ma1n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -530 0 1 {name=l149 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 3040 -500 0 0 {name=l150 sig_type=std_logic lab=bias_in}
C {devices/lab_pin.sym} 3080 -470 0 1 {name=l151 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 3080 -500 0 1 {name=l152 sig_type=std_logic lab=vss}
T {Minimum size} 3040 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -320 0 0 {name=Ma2n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -350 0 1 {name=l153 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 3040 -320 0 0 {name=l154 sig_type=std_logic lab=head_ok}
C {devices/lab_pin.sym} 3080 -290 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 -320 0 1 {name=l156 sig_type=std_logic lab=vss}
T {Minimum size} 3040 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -140 0 0 {name=Maop
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -170 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3040 -140 0 0 {name=l158 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 3080 -110 0 1 {name=l159 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 3080 -140 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {Minimum width, L 0.25 um against leakage} 3040 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 40 0 0 {name=Maon
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 10 0 1 {name=l161 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 3040 40 0 0 {name=l162 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 3080 70 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 40 0 1 {name=l164 sig_type=std_logic lab=vss}
T {Minimum size} 3040 85 0 0 0.2 0.2 {}
T {Arm latch} 3500 -1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -860 0 0 {name=Mo1p
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 -890 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3540 -860 0 0 {name=l166 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3580 -830 0 1 {name=l167 sig_type=std_logic lab=arm_n}
C {devices/lab_pin.sym} 3580 -860 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {Minimum width, L 0.25 um against leakage} 3540 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -680 0 0 {name=Mo2p
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 -710 0 1 {name=l169 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3540 -680 0 0 {name=l170 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 3580 -650 0 1 {name=l171 sig_type=std_logic lab=arm_n}
C {devices/lab_pin.sym} 3580 -680 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {Minimum width, L 0.25 um against leakage} 3540 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -500 0 0 {name=Mo3p
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 -530 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3540 -500 0 0 {name=l174 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 3580 -470 0 1 {name=l175 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3580 -500 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {Minimum width, L 0.25 um against leakage} 3540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 -320 0 0 {name=Mo1n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 -350 0 1 {name=l177 sig_type=std_logic lab=arm_n}
C {devices/lab_pin.sym} 3540 -320 0 0 {name=l178 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3580 -290 0 1 {name=l179 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3580 -320 0 1 {name=l180 sig_type=std_logic lab=vss}
T {Minimum size} 3540 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 -140 0 0 {name=Mo2n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 -170 0 1 {name=l181 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3540 -140 0 0 {name=l182 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 3580 -110 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 -140 0 1 {name=l184 sig_type=std_logic lab=vss}
T {Minimum size} 3540 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 40 0 0 {name=Mo3n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 10 0 1 {name=l185 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3540 40 0 0 {name=l186 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 3580 70 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 40 0 1 {name=l188 sig_type=std_logic lab=vss}
T {Minimum size} 3540 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 220 0 0 {name=Marp
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 190 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3540 220 0 0 {name=l190 sig_type=std_logic lab=arm_n}
C {devices/lab_pin.sym} 3580 250 0 1 {name=l191 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 3580 220 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {Minimum width, L 0.25 um against leakage} 3540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 400 0 0 {name=Marn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 370 0 1 {name=l193 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 3540 400 0 0 {name=l194 sig_type=std_logic lab=arm_n}
C {devices/lab_pin.sym} 3580 430 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 400 0 1 {name=l196 sig_type=std_logic lab=vss}
T {Minimum size} 3540 445 0 0 0.2 0.2 {}
T {arm_n = not (en and (bias_ok or arm)).
bias_ok sets the latch, and bias_ok holds the headroom flag,
so the lockout is armed only after the headroom condition has
been met in this SETTLE. A falling en clears it at once.} 3540 560 0 0 0.2 0.2 {}
T {rearm = arm and l and en} 4000 -1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4060 -860 0 0 {name=Mr1p
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -890 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4040 -860 0 0 {name=l198 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 4080 -830 0 1 {name=l199 sig_type=std_logic lab=rearm_n}
C {devices/lab_pin.sym} 4080 -860 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {Minimum width, L 0.25 um against leakage} 4040 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4060 -680 0 0 {name=Mr2p
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -710 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4040 -680 0 0 {name=l202 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 4080 -650 0 1 {name=l203 sig_type=std_logic lab=rearm_n}
C {devices/lab_pin.sym} 4080 -680 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {Minimum width, L 0.25 um against leakage} 4040 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4060 -500 0 0 {name=Mr3p
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -530 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4040 -500 0 0 {name=l206 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4080 -470 0 1 {name=l207 sig_type=std_logic lab=rearm_n}
C {devices/lab_pin.sym} 4080 -500 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {Minimum width, L 0.25 um against leakage} 4040 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4060 -320 0 0 {name=Mr1n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -350 0 1 {name=l209 sig_type=std_logic lab=rearm_n}
C {devices/lab_pin.sym} 4040 -320 0 0 {name=l210 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 4080 -290 0 1 {name=l211 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 4080 -320 0 1 {name=l212 sig_type=std_logic lab=vss}
T {Minimum size} 4040 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4060 -140 0 0 {name=Mr2n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -170 0 1 {name=l213 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 4040 -140 0 0 {name=l214 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 4080 -110 0 1 {name=l215 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 4080 -140 0 1 {name=l216 sig_type=std_logic lab=vss}
T {Minimum size} 4040 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4060 40 0 0 {name=Mr3n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 10 0 1 {name=l217 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 4040 40 0 0 {name=l218 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4080 70 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4080 40 0 1 {name=l220 sig_type=std_logic lab=vss}
T {Minimum size} 4040 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4060 220 0 0 {name=Mrop
W=0.84
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 190 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4040 220 0 0 {name=l222 sig_type=std_logic lab=rearm_n}
C {devices/lab_pin.sym} 4080 250 0 1 {name=l223 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 4080 220 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {Twice the minimum width, so rearm rises quickly
on its line across the macro to the POR} 4040 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4060 400 0 0 {name=Mron
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 370 0 1 {name=l225 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 4040 400 0 0 {name=l226 sig_type=std_logic lab=rearm_n}
C {devices/lab_pin.sym} 4080 430 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4080 400 0 1 {name=l228 sig_type=std_logic lab=vss}
T {Minimum size} 4040 445 0 0 0.2 0.2 {}
T {en is in the product so that a falling en ends rearm at once,
before the bias, and with it l, falls back to its default
on the way into OFF.} 4040 560 0 0 0.2 0.2 {}
T {Estimated wire loads} 4500 -1040 0 0 0.4 0.4 {}
C {devices/capa.sym} 4580 -860 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 4580 -890 0 1 {name=l229 sig_type=std_logic lab=cr}
C {devices/lab_pin.sym} 4580 -830 0 1 {name=l230 sig_type=std_logic lab=vss}
T {2 fF estimated wire load} 4560 -815 0 0 0.2 0.2 {}
C {devices/capa.sym} 4580 -680 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 4580 -710 0 1 {name=l231 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 4580 -650 0 1 {name=l232 sig_type=std_logic lab=vss}
T {5 fF estimated wire load, dr runs to all 27 mirror gates} 4560 -635 0 0 0.2 0.2 {}
C {devices/capa.sym} 4580 -500 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 4580 -530 0 1 {name=l233 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 4580 -470 0 1 {name=l234 sig_type=std_logic lab=vss}
T {2 fF estimated wire load} 4560 -455 0 0 0.2 0.2 {}
C {devices/capa.sym} 4580 -320 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 4580 -350 0 1 {name=l235 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 4580 -290 0 1 {name=l236 sig_type=std_logic lab=vss}
T {2 fF estimated wire load} 4560 -275 0 0 0.2 0.2 {}
C {devices/capa.sym} 4580 -140 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 4580 -170 0 1 {name=l237 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 4580 -110 0 1 {name=l238 sig_type=std_logic lab=vss}
T {2 fF estimated wire load} 4560 -95 0 0 0.2 0.2 {}
