v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {llano_dgl deglitch and output gating} 0 -1300 0 0 0.6 0.6 {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1140 0 0 {name=p3 lab=rail_ok}
C {devices/ipin.sym} 40 -1110 0 0 {name=p4 lab=ref_ok}
C {devices/ipin.sym} 40 -1080 0 0 {name=p5 lab=mask}
C {devices/ipin.sym} 40 -1050 0 0 {name=p6 lab=por_ok}
C {devices/opin.sym} 260 -1200 0 0 {name=p7 lab=hys}
C {devices/opin.sym} 260 -1170 0 0 {name=p8 lab=hys_n}
C {devices/opin.sym} 260 -1140 0 0 {name=p9 lab=bod}
C {devices/opin.sym} 260 -1110 0 0 {name=p10 lab=por_n}
T {ok_in = rail_ok & ref_ok} 0 -1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -1000 0 0 {name=Mand_p1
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
C {devices/lab_pin.sym} 80 -1030 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -1000 0 0 {name=l2 sig_type=std_logic lab=rail_ok}
C {devices/lab_pin.sym} 80 -970 0 1 {name=l3 sig_type=std_logic lab=ok_in_n}
C {devices/lab_pin.sym} 80 -1000 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Every pfet has L 0.25 um because a 0.15 um
pfet leaks 57 nA/um at ff_hot} 40 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -1000 0 0 {name=Mand_p2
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
C {devices/lab_pin.sym} 380 -1030 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -1000 0 0 {name=l6 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 380 -970 0 1 {name=l7 sig_type=std_logic lab=ok_in_n}
C {devices/lab_pin.sym} 380 -1000 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Every pfet has L 0.25 um because a 0.15 um
pfet leaks 57 nA/um at ff_hot} 340 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -460 0 0 {name=Mand_n1
W=0.84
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
C {devices/lab_pin.sym} 80 -490 0 1 {name=l9 sig_type=std_logic lab=and_mid1}
C {devices/lab_pin.sym} 40 -460 0 0 {name=l10 sig_type=std_logic lab=rail_ok}
C {devices/lab_pin.sym} 80 -430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -460 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Drives Rclear and Minv} 40 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -640 0 0 {name=Mand_n2
W=0.84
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
C {devices/lab_pin.sym} 80 -670 0 1 {name=l13 sig_type=std_logic lab=ok_in_n}
C {devices/lab_pin.sym} 40 -640 0 0 {name=l14 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 80 -610 0 1 {name=l15 sig_type=std_logic lab=and_mid1}
C {devices/lab_pin.sym} 80 -640 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Drives Rclear and Minv} 40 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -1000 0 0 {name=Minv_p
W=1.68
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
C {devices/lab_pin.sym} 680 -1030 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -1000 0 0 {name=l18 sig_type=std_logic lab=ok_in_n}
C {devices/lab_pin.sym} 680 -970 0 1 {name=l19 sig_type=std_logic lab=ok_in}
C {devices/lab_pin.sym} 680 -1000 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {Drives Rset} 640 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -820 0 0 {name=Minv_n
W=0.84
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
C {devices/lab_pin.sym} 680 -850 0 1 {name=l21 sig_type=std_logic lab=ok_in}
C {devices/lab_pin.sym} 640 -820 0 0 {name=l22 sig_type=std_logic lab=ok_in_n}
C {devices/lab_pin.sym} 680 -790 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -820 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Drives Rset, 2 kOhm
against 258 kOhm} 640 -775 0 0 0.2 0.2 {}
T {Deglitch, two RC branches into a set-reset Schmitt trigger} 1040 -1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -1000 0 0 {name=Rset
L=258
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -1030 0 1 {name=l25 sig_type=std_logic lab=ok_in}
C {devices/lab_pin.sym} 1100 -970 0 1 {name=l26 sig_type=std_logic lab=set_rc}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l27 sig_type=std_logic lab=vss}
T {258 kOhm at tt into 0.53 pF gives 119 to 121 ns (tt),
135 to 137 ns (ss_cold) and 119 to 121 ns (ff_hot)} 1080 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -820 0 0 {name=Cset model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -850 0 1 {name=l28 sig_type=std_logic lab=set_rc}
C {devices/lab_pin.sym} 1100 -790 0 1 {name=l29 sig_type=std_logic lab=vss}
T {0.52 pF at tt} 1080 -775 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -660 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1100 -690 0 1 {name=l30 sig_type=std_logic lab=set_rc}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l31 sig_type=std_logic lab=vss}
T {2 fF estimated wire load} 1080 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -1000 0 0 {name=Mset_p
W=4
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
C {devices/lab_pin.sym} 1400 -1030 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -1000 0 0 {name=l33 sig_type=std_logic lab=set_rc}
C {devices/lab_pin.sym} 1400 -970 0 1 {name=l34 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1400 -1000 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {Strong pfet puts the trip near vdd - |Vtp| (0.97 V tt,
0.84 V ss_cold, 1.24 V ff_hot), which offsets
the 1.51 times spread of RC between those corners} 1360 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -820 0 0 {name=Mset_n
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
C {devices/lab_pin.sym} 1400 -850 0 1 {name=l36 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1360 -820 0 0 {name=l37 sig_type=std_logic lab=set_rc}
C {devices/lab_pin.sym} 1400 -790 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -820 0 1 {name=l39 sig_type=std_logic lab=vss}
T {Long and weak, so the
pfet sets the trip} 1360 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 -1000 0 0 {name=Rclear
L=258
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 -1030 0 1 {name=l40 sig_type=std_logic lab=ok_in_n}
C {devices/lab_pin.sym} 1720 -970 0 1 {name=l41 sig_type=std_logic lab=clear_rc}
C {devices/lab_pin.sym} 1700 -1000 0 0 {name=l42 sig_type=std_logic lab=vss}
T {258 kOhm at tt into 0.53 pF gives 119 to 121 ns (tt),
135 to 137 ns (ss_cold) and 119 to 121 ns (ff_hot)} 1700 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -820 0 0 {name=Cclear model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -850 0 1 {name=l43 sig_type=std_logic lab=clear_rc}
C {devices/lab_pin.sym} 1720 -790 0 1 {name=l44 sig_type=std_logic lab=vss}
T {0.52 pF at tt} 1700 -775 0 0 0.2 0.2 {}
C {devices/capa.sym} 1720 -660 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1720 -690 0 1 {name=l45 sig_type=std_logic lab=clear_rc}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l46 sig_type=std_logic lab=vss}
T {2 fF estimated wire load} 1700 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1000 0 0 {name=Mclear_p
W=4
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
C {devices/lab_pin.sym} 2020 -1030 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l48 sig_type=std_logic lab=clear_rc}
C {devices/lab_pin.sym} 2020 -970 0 1 {name=l49 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 2020 -1000 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {Strong pfet puts the trip near vdd - |Vtp| (0.97 V tt,
0.84 V ss_cold, 1.24 V ff_hot), which offsets
the 1.51 times spread of RC between those corners} 1980 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -820 0 0 {name=Mclear_n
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
C {devices/lab_pin.sym} 2020 -850 0 1 {name=l51 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 1980 -820 0 0 {name=l52 sig_type=std_logic lab=clear_rc}
C {devices/lab_pin.sym} 2020 -790 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -820 0 1 {name=l54 sig_type=std_logic lab=vss}
T {Long and weak, so the
pfet sets the trip} 1980 -775 0 0 0.2 0.2 {}
T {set_rc and clear_rc swing in opposite directions. Each edge of ok_in is timed on a rising
RC node, so both edges use the same pfet-set threshold and get the same delay.} 1040 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1000 0 0 {name=Mlatch_set_p1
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
C {devices/lab_pin.sym} 2420 -1030 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -1000 0 0 {name=l56 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 2420 -970 0 1 {name=l57 sig_type=std_logic lab=ok_dg}
C {devices/lab_pin.sym} 2420 -1000 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {Minimum} 2380 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1000 0 0 {name=Mlatch_set_p2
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
C {devices/lab_pin.sym} 2720 -1030 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 -1000 0 0 {name=l60 sig_type=std_logic lab=ok_dg_n}
C {devices/lab_pin.sym} 2720 -970 0 1 {name=l61 sig_type=std_logic lab=ok_dg}
C {devices/lab_pin.sym} 2720 -1000 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {Minimum} 2680 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -460 0 0 {name=Mlatch_set_n1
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
C {devices/lab_pin.sym} 2420 -490 0 1 {name=l63 sig_type=std_logic lab=latch_set_mid1}
C {devices/lab_pin.sym} 2380 -460 0 0 {name=l64 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -460 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Minimum, drives three gates} 2380 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -640 0 0 {name=Mlatch_set_n2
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
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l67 sig_type=std_logic lab=ok_dg}
C {devices/lab_pin.sym} 2380 -640 0 0 {name=l68 sig_type=std_logic lab=ok_dg_n}
C {devices/lab_pin.sym} 2420 -610 0 1 {name=l69 sig_type=std_logic lab=latch_set_mid1}
C {devices/lab_pin.sym} 2420 -640 0 1 {name=l70 sig_type=std_logic lab=vss}
T {Minimum, drives three gates} 2380 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1000 0 0 {name=Mlatch_clear_p1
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
C {devices/lab_pin.sym} 3020 -1030 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -1000 0 0 {name=l72 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 3020 -970 0 1 {name=l73 sig_type=std_logic lab=ok_dg_n}
C {devices/lab_pin.sym} 3020 -1000 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {Minimum} 2980 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -1000 0 0 {name=Mlatch_clear_p2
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
C {devices/lab_pin.sym} 3320 -1030 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -1000 0 0 {name=l76 sig_type=std_logic lab=ok_dg}
C {devices/lab_pin.sym} 3320 -970 0 1 {name=l77 sig_type=std_logic lab=ok_dg_n}
C {devices/lab_pin.sym} 3320 -1000 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {Minimum} 3280 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -460 0 0 {name=Mlatch_clear_n1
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
C {devices/lab_pin.sym} 3020 -490 0 1 {name=l79 sig_type=std_logic lab=latch_clear_mid1}
C {devices/lab_pin.sym} 2980 -460 0 0 {name=l80 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -460 0 1 {name=l82 sig_type=std_logic lab=vss}
T {Minimum, drives one gate} 2980 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -640 0 0 {name=Mlatch_clear_n2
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
C {devices/lab_pin.sym} 3020 -670 0 1 {name=l83 sig_type=std_logic lab=ok_dg_n}
C {devices/lab_pin.sym} 2980 -640 0 0 {name=l84 sig_type=std_logic lab=ok_dg}
C {devices/lab_pin.sym} 3020 -610 0 1 {name=l85 sig_type=std_logic lab=latch_clear_mid1}
C {devices/lab_pin.sym} 3020 -640 0 1 {name=l86 sig_type=std_logic lab=vss}
T {Minimum, drives one gate} 2980 -595 0 0 0.2 0.2 {}
T {hys = rail_ok & ~mask} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -200 0 0 {name=Mmask_p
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
C {devices/lab_pin.sym} 80 -230 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l88 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 80 -170 0 1 {name=l89 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {Drives three gates} 40 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -20 0 0 {name=Mmask_n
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
C {devices/lab_pin.sym} 80 -50 0 1 {name=l91 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 40 -20 0 0 {name=l92 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 80 10 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l94 sig_type=std_logic lab=vss}
T {Drives three gates} 40 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=Mhys_p1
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
C {devices/lab_pin.sym} 480 -230 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l96 sig_type=std_logic lab=rail_ok}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l97 sig_type=std_logic lab=hys_n}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {15 fF on hys_n, 0.6 to 0.8 ns rise} 440 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -200 0 0 {name=Mhys_p2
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
C {devices/lab_pin.sym} 780 -230 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l100 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 780 -170 0 1 {name=l101 sig_type=std_logic lab=hys_n}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {15 fF on hys_n, 0.6 to 0.8 ns rise} 740 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 160 0 0 {name=Mhys_n1
W=0.84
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
C {devices/lab_pin.sym} 480 130 0 1 {name=l103 sig_type=std_logic lab=hys_mid1}
C {devices/lab_pin.sym} 440 160 0 0 {name=l104 sig_type=std_logic lab=rail_ok}
C {devices/lab_pin.sym} 480 190 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 160 0 1 {name=l106 sig_type=std_logic lab=vss}
T {15 fF on hys_n, 0.4 ns fall} 440 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -20 0 0 {name=Mhys_n2
W=0.84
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
C {devices/lab_pin.sym} 480 -50 0 1 {name=l107 sig_type=std_logic lab=hys_n}
C {devices/lab_pin.sym} 440 -20 0 0 {name=l108 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 480 10 0 1 {name=l109 sig_type=std_logic lab=hys_mid1}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l110 sig_type=std_logic lab=vss}
T {15 fF on hys_n, 0.4 ns fall} 440 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -200 0 0 {name=Mhys_inv_p
W=1.68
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
C {devices/lab_pin.sym} 1080 -230 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l112 sig_type=std_logic lab=hys_n}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=l113 sig_type=std_logic lab=hys}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {15 fF on hys, 0.4 ns rise} 1040 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -20 0 0 {name=Mhys_inv_n
W=0.84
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
C {devices/lab_pin.sym} 1080 -50 0 1 {name=l115 sig_type=std_logic lab=hys}
C {devices/lab_pin.sym} 1040 -20 0 0 {name=l116 sig_type=std_logic lab=hys_n}
C {devices/lab_pin.sym} 1080 10 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l118 sig_type=std_logic lab=vss}
T {15 fF on hys, 0.2 ns fall} 1040 25 0 0 0.2 0.2 {}
T {bod = mask | ~ok_dg} 1460 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -200 0 0 {name=Mbod_p1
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
C {devices/lab_pin.sym} 1540 -230 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -200 0 0 {name=l120 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 1540 -170 0 1 {name=l121 sig_type=std_logic lab=bod_nand}
C {devices/lab_pin.sym} 1540 -200 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {Drives Mbod_inv} 1500 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -200 0 0 {name=Mbod_p2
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
C {devices/lab_pin.sym} 1840 -230 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l124 sig_type=std_logic lab=ok_dg}
C {devices/lab_pin.sym} 1840 -170 0 1 {name=l125 sig_type=std_logic lab=bod_nand}
C {devices/lab_pin.sym} 1840 -200 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {Drives Mbod_inv} 1800 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 160 0 0 {name=Mbod_n1
W=0.84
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
C {devices/lab_pin.sym} 1540 130 0 1 {name=l127 sig_type=std_logic lab=bod_mid1}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l128 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 1540 190 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l130 sig_type=std_logic lab=vss}
T {Drives Mbod_inv} 1500 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -20 0 0 {name=Mbod_n2
W=0.84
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
C {devices/lab_pin.sym} 1540 -50 0 1 {name=l131 sig_type=std_logic lab=bod_nand}
C {devices/lab_pin.sym} 1500 -20 0 0 {name=l132 sig_type=std_logic lab=ok_dg}
C {devices/lab_pin.sym} 1540 10 0 1 {name=l133 sig_type=std_logic lab=bod_mid1}
C {devices/lab_pin.sym} 1540 -20 0 1 {name=l134 sig_type=std_logic lab=vss}
T {Drives Mbod_inv} 1500 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -200 0 0 {name=Mbod_inv_p
W=1.68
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
C {devices/lab_pin.sym} 2140 -230 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -200 0 0 {name=l136 sig_type=std_logic lab=bod_nand}
C {devices/lab_pin.sym} 2140 -170 0 1 {name=l137 sig_type=std_logic lab=bod_n}
C {devices/lab_pin.sym} 2140 -200 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {Drives the 1.5/3 driver} 2100 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -20 0 0 {name=Mbod_inv_n
W=0.84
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
C {devices/lab_pin.sym} 2140 -50 0 1 {name=l139 sig_type=std_logic lab=bod_n}
C {devices/lab_pin.sym} 2100 -20 0 0 {name=l140 sig_type=std_logic lab=bod_nand}
C {devices/lab_pin.sym} 2140 10 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 -20 0 1 {name=l142 sig_type=std_logic lab=vss}
T {Drives the 1.5/3 driver} 2100 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -200 0 0 {name=Mbod_drv_p
W=3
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
C {devices/lab_pin.sym} 2480 -230 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2440 -200 0 0 {name=l144 sig_type=std_logic lab=bod_n}
C {devices/lab_pin.sym} 2480 -170 0 1 {name=l145 sig_type=std_logic lab=bod}
C {devices/lab_pin.sym} 2480 -200 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {Rise 2.3 to 2.6 ns} 2440 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -20 0 0 {name=Mbod_drv_n
W=1.5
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
C {devices/lab_pin.sym} 2480 -50 0 1 {name=l147 sig_type=std_logic lab=bod}
C {devices/lab_pin.sym} 2440 -20 0 0 {name=l148 sig_type=std_logic lab=bod_n}
C {devices/lab_pin.sym} 2480 10 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -20 0 1 {name=l150 sig_type=std_logic lab=vss}
T {Load is a buf_4 input, 100 fF and
30 fF of wire. Fall 1.8 ns.} 2440 25 0 0 0.2 0.2 {}
T {por_n = por_ok & ~bod} 2900 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -200 0 0 {name=Mpor_p1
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
C {devices/lab_pin.sym} 2980 -230 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2940 -200 0 0 {name=l152 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 2980 -170 0 1 {name=l153 sig_type=std_logic lab=por_nand}
C {devices/lab_pin.sym} 2980 -200 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {The por_ok pfet alone holds
por_nand high at a 0.8 V rail} 2940 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -200 0 0 {name=Mpor_p2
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
C {devices/lab_pin.sym} 3280 -230 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3240 -200 0 0 {name=l156 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 3280 -170 0 1 {name=l157 sig_type=std_logic lab=por_nand}
C {devices/lab_pin.sym} 3280 -200 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {The por_ok pfet alone holds
por_nand high at a 0.8 V rail} 3240 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -200 0 0 {name=Mpor_p3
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
C {devices/lab_pin.sym} 3580 -230 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3540 -200 0 0 {name=l160 sig_type=std_logic lab=ok_dg}
C {devices/lab_pin.sym} 3580 -170 0 1 {name=l161 sig_type=std_logic lab=por_nand}
C {devices/lab_pin.sym} 3580 -200 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {The por_ok pfet alone holds
por_nand high at a 0.8 V rail} 3540 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 340 0 0 {name=Mpor_n1
W=1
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
C {devices/lab_pin.sym} 2980 310 0 1 {name=l163 sig_type=std_logic lab=por_mid1}
C {devices/lab_pin.sym} 2940 340 0 0 {name=l164 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 2980 370 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 340 0 1 {name=l166 sig_type=std_logic lab=vss}
T {por_ok at the bottom of the stack} 2940 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 160 0 0 {name=Mpor_n2
W=1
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
C {devices/lab_pin.sym} 2980 130 0 1 {name=l167 sig_type=std_logic lab=por_mid2}
C {devices/lab_pin.sym} 2940 160 0 0 {name=l168 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 2980 190 0 1 {name=l169 sig_type=std_logic lab=por_mid1}
C {devices/lab_pin.sym} 2980 160 0 1 {name=l170 sig_type=std_logic lab=vss}
T {por_ok at the bottom of the stack} 2940 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -20 0 0 {name=Mpor_n3
W=1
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
C {devices/lab_pin.sym} 2980 -50 0 1 {name=l171 sig_type=std_logic lab=por_nand}
C {devices/lab_pin.sym} 2940 -20 0 0 {name=l172 sig_type=std_logic lab=ok_dg}
C {devices/lab_pin.sym} 2980 10 0 1 {name=l173 sig_type=std_logic lab=por_mid2}
C {devices/lab_pin.sym} 2980 -20 0 1 {name=l174 sig_type=std_logic lab=vss}
T {por_ok at the bottom of the stack} 2940 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3860 -200 0 0 {name=Mpor_drv_p
W=3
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
C {devices/lab_pin.sym} 3880 -230 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3840 -200 0 0 {name=l176 sig_type=std_logic lab=por_nand}
C {devices/lab_pin.sym} 3880 -170 0 1 {name=l177 sig_type=std_logic lab=por_n}
C {devices/lab_pin.sym} 3880 -200 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {Rise 2.3 to 2.6 ns} 3840 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3860 -20 0 0 {name=Mpor_drv_n
W=1.5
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
C {devices/lab_pin.sym} 3880 -50 0 1 {name=l179 sig_type=std_logic lab=por_n}
C {devices/lab_pin.sym} 3840 -20 0 0 {name=l180 sig_type=std_logic lab=por_nand}
C {devices/lab_pin.sym} 3880 10 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 -20 0 1 {name=l182 sig_type=std_logic lab=vss}
T {Same load as bod, fall 1.8 ns. Holds por_n
at 0 V from a 0.8 V rail with por_ok low.} 3840 25 0 0 0.2 0.2 {}
