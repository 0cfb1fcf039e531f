v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {llano_por power-on reset} 0 -1180 0 0 0.6 0.6 {}
C {devices/iopin.sym} 40 -1080 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1040 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1000 0 0 {name=p3 lab=rearm}
C {devices/opin.sym} 200 -1080 0 0 {name=p4 lab=por_ok}
T {Charge path} 0 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -860 0 0 {name=Mcharge
W=0.42
L=2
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
C {devices/lab_pin.sym} 40 -860 0 0 {name=l2 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 80 -830 0 1 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 80 -860 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Drops 0.79 V (tt), 0.85 V (ss_cold) and 0.66 V (ff_hot) at the 3.6 nA
of a 1 ms ramp. With the Schmitt threshold this sets the release rail.} 40 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 -680 0 0 {name=R1[9:0]
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 -710 0 1 {name=l5 sig_type=std_logic lab=top,rch[8:0]}
C {devices/lab_pin.sym} 80 -650 0 1 {name=l6 sig_type=std_logic lab=rch[8:0],ramp}
C {devices/lab_pin.sym} 60 -680 0 0 {name=l7 sig_type=std_logic lab=vss}
T {Ten 100 um legs, 1.0 MOhm at tt,
so tau is 2.0 us with C1} 60 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -500 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -530 0 1 {name=l8 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 80 -470 0 1 {name=l9 sig_type=std_logic lab=vss}
T {2.0 pF at tt} 60 -455 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 -340 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 80 -370 0 1 {name=l10 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 80 -310 0 1 {name=l11 sig_type=std_logic lab=vss}
T {2 fF estimated wire load} 60 -295 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 -200 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 80 -230 0 1 {name=l12 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 80 -170 0 1 {name=l13 sig_type=std_logic lab=vss}
T {2 fF estimated wire load} 60 -155 0 0 0.2 0.2 {}
T {Discharge and collapse detector} 560 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -860 0 0 {name=Mdischarge
W=1
L=0.5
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
C {devices/lab_pin.sym} 640 -890 0 1 {name=l14 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 600 -860 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -830 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -860 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {Empties C1 into a collapsing rail. The well is on vdd because a well
on ramp would forward-bias the drain junction and charge C1 around R1.} 600 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -680 0 0 {name=Mhold
W=4
L=0.5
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
C {devices/lab_pin.sym} 640 -710 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -680 0 0 {name=l19 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l20 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 640 -680 0 1 {name=l21 sig_type=std_logic lab=hold}
T {Wide, so hold sits 0.34 V (tt) under the rail. Normal Vt, because
an lvt diode leaks hold back into a falling rail.
The well is on hold, so hold keeps its charge when the rail drops.} 600 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -500 0 0 {name=Chold model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -530 0 1 {name=l22 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 640 -470 0 1 {name=l23 sig_type=std_logic lab=vss}
T {0.3 pF holds the rail's peak for the collapse detector
and powers it once the rail has gone} 620 -455 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 -340 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l24 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 640 -310 0 1 {name=l25 sig_type=std_logic lab=vss}
T {2 fF estimated wire load} 620 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -860 0 0 {name=Mcp
W=4
L=0.5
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
C {devices/lab_pin.sym} 1140 -890 0 1 {name=l26 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1100 -860 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -830 0 1 {name=l28 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1140 -860 0 1 {name=l29 sig_type=std_logic lab=hold}
T {Low Vt and wide, with its gate on the rail. Hold follows a slow fall
through it, but a fall of about 1 V under the peak faster than that
(about 1 V/us) lets it overcome Mcn and lift dump. An outage from RUN
re-arms the POR, and a droop from 1.98 V to 1.71 V never does.} 1100 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -680 0 0 {name=Mcn
W=0.42
L=8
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
C {devices/lab_pin.sym} 1140 -710 0 1 {name=l30 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1100 -680 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -650 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -680 0 1 {name=l33 sig_type=std_logic lab=vss}
T {Long, so it holds dump low against Mcp until the rail is
about 1 V under the peak. Its gate is the rail, so it
weakens as the rail collapses.} 1100 -635 0 0 0.2 0.2 {}
C {devices/capa.sym} 1140 -500 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1140 -530 0 1 {name=l34 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1140 -470 0 1 {name=l35 sig_type=std_logic lab=vss}
T {2 fF estimated wire load} 1120 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -340 0 0 {name=Mdump
W=1
L=0.5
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
C {devices/lab_pin.sym} 1140 -370 0 1 {name=l36 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1100 -340 0 0 {name=l37 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1140 -310 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -340 0 1 {name=l39 sig_type=std_logic lab=vss}
T {Takes C1 from 1 V to 0.1 V in 0.2 us (tt)
with dump at 0.95 V} 1100 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -160 0 0 {name=Mforce
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 1140 -190 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=l41 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=l42 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 1140 -160 0 1 {name=l43 sig_type=std_logic lab=vss}
T {Lifts release_n to the rail in a dip, where the Schmitt
pull-up alone cannot leave the released state} 1100 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 20 0 0 {name=Mreset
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
C {devices/lab_pin.sym} 1140 -10 0 1 {name=l44 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l45 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1140 50 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 20 0 1 {name=l47 sig_type=std_logic lab=vss}
T {Pulls por_ok low at once in a dip} 1100 65 0 0 0.2 0.2 {}
T {Schmitt trigger} 1680 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -860 0 0 {name=Mp1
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
C {devices/lab_pin.sym} 1760 -890 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -860 0 0 {name=l49 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1760 -830 0 1 {name=l50 sig_type=std_logic lab=pmid}
C {devices/lab_pin.sym} 1760 -860 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {Long, because once released it sees the diode drop as Vsg.
Its current then follows the diode creep (2.9 nA at ff_hot after 100 us).} 1720 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -680 0 0 {name=Mp2
W=1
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
C {devices/lab_pin.sym} 1760 -710 0 1 {name=l52 sig_type=std_logic lab=pmid}
C {devices/lab_pin.sym} 1720 -680 0 0 {name=l53 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1760 -650 0 1 {name=l54 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 1760 -680 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {L is 0.25 um because a 0.15 um pfet
leaks 57 nA/um at ff_hot} 1720 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -770 0 0 {name=Mp3
W=0.42
L=8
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
C {devices/lab_pin.sym} 2160 -800 0 1 {name=l56 sig_type=std_logic lab=pmid}
C {devices/lab_pin.sym} 2120 -770 0 0 {name=l57 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 2160 -740 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 -770 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {Weak feedback keeps the hysteresis narrow at low rails.
Falling threshold 0.54 V at a 1.8 V rail (tt).} 2120 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -500 0 0 {name=Mn2
W=4
L=0.5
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
C {devices/lab_pin.sym} 1760 -530 0 1 {name=l60 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 1720 -500 0 0 {name=l61 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1760 -470 0 1 {name=l62 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 1760 -500 0 1 {name=l63 sig_type=std_logic lab=vss}
T {Wide pull-down puts the rising threshold at 0.61 V (tt),
0.66 V (ss_cold) and 0.51 V (ff_hot) at the release rail} 1720 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -320 0 0 {name=Mn1
W=4
L=0.5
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
C {devices/lab_pin.sym} 1760 -350 0 1 {name=l64 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 1720 -320 0 0 {name=l65 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1760 -290 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -320 0 1 {name=l67 sig_type=std_logic lab=vss}
T {Sized with Mn2} 1720 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -410 0 0 {name=Mn3
W=0.42
L=8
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
C {devices/lab_pin.sym} 2160 -440 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -410 0 0 {name=l69 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 2160 -380 0 1 {name=l70 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 2160 -410 0 1 {name=l71 sig_type=std_logic lab=vss}
T {Weak feedback keeps the rising threshold near Vtn} 2120 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -140 0 0 {name=Cup model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -170 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -110 0 1 {name=l73 sig_type=std_logic lab=release_n}
T {77 fF to vdd holds release_n at 0.88 of the rail
below 0.6 V, where no device conducts} 1740 -95 0 0 0.2 0.2 {}
T {Output} 2680 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -860 0 0 {name=Mop
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2760 -890 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -860 0 0 {name=l75 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 2760 -830 0 1 {name=l76 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 2760 -860 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {Weak pull-up, so a low rail favours the pull-down.
Rise time 15 to 20 ns with the Schmitt regenerating.} 2720 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 -680 0 0 {name=Mon
W=2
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
C {devices/lab_pin.sym} 2760 -710 0 1 {name=l78 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 2720 -680 0 0 {name=l79 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 2760 -650 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2760 -680 0 1 {name=l81 sig_type=std_logic lab=vss}
T {Strong pull-down keeps por_ok under 5% of the rail
from 0.6 V up at every corner} 2720 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 -500 0 0 {name=Cout model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 -530 0 1 {name=l82 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 2760 -470 0 1 {name=l83 sig_type=std_logic lab=vss}
T {35 fF to vss. Below 0.4 V the reset pins couple por_ok up,
and this holds it under 11% of the rail with eight flop loads.} 2740 -455 0 0 0.2 0.2 {}
T {Lockout input} 3180 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -860 0 0 {name=Mrr
W=2
L=0.5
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
C {devices/lab_pin.sym} 3260 -890 0 1 {name=l85 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 3220 -860 0 0 {name=l86 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 3260 -830 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 -860 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Empties C1 while rearm is high, until the Schmitt trigger flips} 3220 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -680 0 0 {name=Mrf
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 3260 -710 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -680 0 0 {name=l90 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 3260 -650 0 1 {name=l91 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 3260 -680 0 1 {name=l92 sig_type=std_logic lab=vss}
T {Lifts release_n as Mforce does. Near a 1 V rail the
Schmitt pfets are too weak to flip it once the ramp is empty.} 3220 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -500 0 0 {name=Mro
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
C {devices/lab_pin.sym} 3260 -530 0 1 {name=l93 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 3220 -500 0 0 {name=l94 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 3260 -470 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 -500 0 1 {name=l96 sig_type=std_logic lab=vss}
T {Pulls por_ok low at once, as Mreset does. Once rearm falls,
release_n, which Mrf lifted to within a pfet threshold of the
rail, keeps Mop off, so por_ok stays low until the Schmitt
trigger releases again.} 3220 -455 0 0 0.2 0.2 {}
