v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {llano_cmp: fail-safe two-stage comparator} -200 -420 0 0 0.5 0.5 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=pbias}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=inp}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=inm}
C {opin.sym} -100 -300 0 0 {name=p7 lab=rail_ok}
T {Tail} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=cs}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MT2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=cs}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
T {two bias units in parallel: 2 uA tail at tt} 260 -40 0 0 0.2 0.2 {}
T {Input pair: A = inp, B = inm, drawn A1 B1 B2 A2 over B3 A3 A4 B4, dummies at the row ends, well on cs} 0 120 0 0 0.3 0.3 {}
T {each unit 20/3 in 4 fingers: 240 um2 and W/L 27 a side, weak inversion for gm/id near 25} 0 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MPA1 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=cs}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 250 0 0 {name=MPA2 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l13 lab=cs}
C {lab_pin.sym} 180 250 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 220 280 0 1 {name=l15 lab=d1}
C {lab_pin.sym} 220 250 0 1 {name=l16 lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=MPA3 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l17 lab=cs}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 420 280 0 1 {name=l19 lab=d1}
C {lab_pin.sym} 420 250 0 1 {name=l20 lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=MPA4 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l21 lab=cs}
C {lab_pin.sym} 580 250 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 620 280 0 1 {name=l23 lab=d1}
C {lab_pin.sym} 620 250 0 1 {name=l24 lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPB1 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=cs}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=inm}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=d2}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPB2 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l29 lab=cs}
C {lab_pin.sym} 180 400 0 0 {name=l30 lab=inm}
C {lab_pin.sym} 220 430 0 1 {name=l31 lab=d2}
C {lab_pin.sym} 220 400 0 1 {name=l32 lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MPB3 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l33 lab=cs}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=inm}
C {lab_pin.sym} 420 430 0 1 {name=l35 lab=d2}
C {lab_pin.sym} 420 400 0 1 {name=l36 lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MPB4 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l37 lab=cs}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=inm}
C {lab_pin.sym} 620 430 0 1 {name=l39 lab=d2}
C {lab_pin.sym} 620 400 0 1 {name=l40 lab=cs}
T {Mirror load, reference side on the diode} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=ML1A W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=d2}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=ML2A W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l49 lab=d1}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=d2}
C {lab_pin.sym} 220 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=ML1B W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l209 lab=d2}
C {lab_pin.sym} 380 600 0 0 {name=l210 lab=d2}
C {lab_pin.sym} 420 630 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=ML2B W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l213 lab=d1}
C {lab_pin.sym} 580 600 0 0 {name=l214 lab=d2}
C {lab_pin.sym} 620 630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l216 lab=vss}
T {W/L 1 and 64 um2 a side: d2 sits at the second stage's gate level at every corner, so the pair's drains balance and the trip stays centred} 0 665 0 0 0.2 0.2 {}
T {each side two 4/8 units, drawn A B over B A with a dummy at each row end} 260 545 0 0 0.2 0.2 {}
T {Second stage} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MS2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, 4/2: sinks well over the 4 uA load at the mirror's gate voltage, and wins against the subthreshold loads while the tail is starved at a 0.8 to 0.9 V rail} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l53 lab=o2}
C {lab_pin.sym} -20 800 0 0 {name=l54 lab=d1}
C {lab_pin.sym} 20 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l56 lab=vss}
T {Fail-safe leaker: ten 0.42/15 devices in series, about 0.35 uA, pulls o2 to brown-out without bias} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MK9 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l61 lab=o2}
C {lab_pin.sym} -20 1000 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l63 lab=kl[9]}
C {lab_pin.sym} 20 1000 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MK0 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l69 lab=kl[1]}
C {lab_pin.sym} 380 1000 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 420 1030 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l72 lab=vss}
T {Disable and logic levels} 800 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MEP W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=en}
C {lab_pin.sym} 820 630 0 1 {name=l75 lab=en_n}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l77 lab=en_n}
C {lab_pin.sym} 780 700 0 0 {name=l78 lab=en}
C {lab_pin.sym} 820 730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MOFF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds o2 at brown-out when disabled} 1040 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 670 0 1 {name=l81 lab=o2}
C {lab_pin.sym} 980 700 0 0 {name=l82 lab=en_n}
C {lab_pin.sym} 1020 730 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1020 700 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MI1P W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=o2}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=o3}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l89 lab=o3}
C {lab_pin.sym} 1180 700 0 0 {name=l90 lab=o2}
C {lab_pin.sym} 1220 730 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MI2P W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l94 lab=o3}
C {lab_pin.sym} 1420 630 0 1 {name=l95 lab=rail_ok}
C {lab_pin.sym} 1420 600 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l97 lab=rail_ok}
C {lab_pin.sym} 1380 700 0 0 {name=l98 lab=o3}
C {lab_pin.sym} 1420 730 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1420 700 0 1 {name=l100 lab=vss}
T {minimum inverters: o2 slews at about 10 V/us, the shoot-through lasts tens of ns} 1240 540 0 0 0.2 0.2 {}
T {Estimated wire loads, 2 fF a high-impedance node} 800 920 0 0 0.3 0.3 {}
C {capa.sym} 800 1000 0 0 {name=CW1 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 800 970 0 1 {name=l101 lab=cs}
C {lab_pin.sym} 800 1030 0 1 {name=l102 lab=vss}
C {capa.sym} 950 1000 0 0 {name=CW2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 950 970 0 1 {name=l103 lab=d1}
C {lab_pin.sym} 950 1030 0 1 {name=l104 lab=vss}
C {capa.sym} 1100 1000 0 0 {name=CW3 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1100 970 0 1 {name=l105 lab=d2}
C {lab_pin.sym} 1100 1030 0 1 {name=l106 lab=vss}
C {capa.sym} 1250 1000 0 0 {name=CW4 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1250 970 0 1 {name=l107 lab=o2}
C {lab_pin.sym} 1250 1030 0 1 {name=l108 lab=vss}
T {dummies: off, every terminal on cs} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 250 0 0 {name=MPD1 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 820 220 0 1 {name=l141 lab=cs}
C {lab_pin.sym} 780 250 0 0 {name=l142 lab=cs}
C {lab_pin.sym} 820 280 0 1 {name=l143 lab=cs}
C {lab_pin.sym} 820 250 0 1 {name=l144 lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 250 0 0 {name=MPD2 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 1020 220 0 1 {name=l145 lab=cs}
C {lab_pin.sym} 980 250 0 0 {name=l146 lab=cs}
C {lab_pin.sym} 1020 280 0 1 {name=l147 lab=cs}
C {lab_pin.sym} 1020 250 0 1 {name=l148 lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MPD3 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 820 370 0 1 {name=l149 lab=cs}
C {lab_pin.sym} 780 400 0 0 {name=l150 lab=cs}
C {lab_pin.sym} 820 430 0 1 {name=l151 lab=cs}
C {lab_pin.sym} 820 400 0 1 {name=l152 lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MPD4 W=20 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 1020 370 0 1 {name=l153 lab=cs}
C {lab_pin.sym} 980 400 0 0 {name=l154 lab=cs}
C {lab_pin.sym} 1020 430 0 1 {name=l155 lab=cs}
C {lab_pin.sym} 1020 400 0 1 {name=l156 lab=cs}
T {four bias units: 4 uA, so the leaker stays under a tenth} 240 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MS2L1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 220 770 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l158 lab=pbias}
C {lab_pin.sym} 220 830 0 1 {name=l159 lab=o2}
C {lab_pin.sym} 220 800 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MS2L2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 420 770 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l162 lab=pbias}
C {lab_pin.sym} 420 830 0 1 {name=l163 lab=o2}
C {lab_pin.sym} 420 800 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MS2L3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 620 770 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l166 lab=pbias}
C {lab_pin.sym} 620 830 0 1 {name=l167 lab=o2}
C {lab_pin.sym} 620 800 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MS2L4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 820 770 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l170 lab=pbias}
C {lab_pin.sym} 820 830 0 1 {name=l171 lab=o2}
C {lab_pin.sym} 820 800 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MK8 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1620 970 0 1 {name=l173 lab=kl[9]}
C {lab_pin.sym} 1580 1000 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1620 1030 0 1 {name=l175 lab=kl[8]}
C {lab_pin.sym} 1620 1000 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MK7 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1820 970 0 1 {name=l177 lab=kl[8]}
C {lab_pin.sym} 1780 1000 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1820 1030 0 1 {name=l179 lab=kl[7]}
C {lab_pin.sym} 1820 1000 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MK6 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2020 970 0 1 {name=l181 lab=kl[7]}
C {lab_pin.sym} 1980 1000 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 2020 1030 0 1 {name=l183 lab=kl[6]}
C {lab_pin.sym} 2020 1000 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=MK5 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2220 970 0 1 {name=l185 lab=kl[6]}
C {lab_pin.sym} 2180 1000 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 2220 1030 0 1 {name=l187 lab=kl[5]}
C {lab_pin.sym} 2220 1000 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1150 0 0 {name=MK4 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1620 1120 0 1 {name=l189 lab=kl[5]}
C {lab_pin.sym} 1580 1150 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 1620 1180 0 1 {name=l191 lab=kl[4]}
C {lab_pin.sym} 1620 1150 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1150 0 0 {name=MK3 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1820 1120 0 1 {name=l193 lab=kl[4]}
C {lab_pin.sym} 1780 1150 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 1820 1180 0 1 {name=l195 lab=kl[3]}
C {lab_pin.sym} 1820 1150 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1150 0 0 {name=MK2 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2020 1120 0 1 {name=l197 lab=kl[3]}
C {lab_pin.sym} 1980 1150 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 2020 1180 0 1 {name=l199 lab=kl[2]}
C {lab_pin.sym} 2020 1150 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1150 0 0 {name=MK1 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2220 1120 0 1 {name=l201 lab=kl[2]}
C {lab_pin.sym} 2180 1150 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 2220 1180 0 1 {name=l203 lab=kl[1]}
C {lab_pin.sym} 2220 1150 0 1 {name=l204 lab=vss}
C {ipin.sym} -200 -120 0 0 {name=p8 lab=idle}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 500 0 0 {name=MID W=1.68 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {four times the bias start-up device on the same idle line: while the loop is dead at a low rail the start-up turns every pbias source fully on, and this holds o2 at brown-out against the four loads} 1740 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 470 0 1 {name=l205 lab=o2}
C {lab_pin.sym} 1680 500 0 0 {name=l206 lab=idle}
C {lab_pin.sym} 1720 530 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1720 500 0 1 {name=l208 lab=vss}
