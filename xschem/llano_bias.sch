v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {llano_bias: beta-multiplier bias} -200 -420 0 0 0.5 0.5 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=en}
C {opin.sym} -100 -300 0 0 {name=p4 lab=pbias}
C {opin.sym} -100 -270 0 0 {name=p5 lab=bias_ok}
C {opin.sym} -100 -240 0 0 {name=p6 lab=idle}
T {Core loop, K = 4} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit: 1 uA at about 0.15 V overdrive, L = 2 for output resistance} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=na}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode of the mirror, same unit as the comparator's sources} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {K = 1 side, L = 2 against short-channel spread} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=na}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=na}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN2A W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=na}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MN2B W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 480 200 0 0 {name=l18 lab=na}
C {lab_pin.sym} 520 230 0 1 {name=l19 lab=ns}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MN2C W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 680 200 0 0 {name=l22 lab=na}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=ns}
C {lab_pin.sym} 720 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN2D W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=na}
C {lab_pin.sym} 920 230 0 1 {name=l27 lab=ns}
C {lab_pin.sym} 920 200 0 1 {name=l28 lab=vss}
T {K = 4 as four separate units of MN1, one mismatch draw each} 300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 200 0 0 {name=R1 L=30 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 170 0 1 {name=l29 lab=ns}
C {lab_pin.sym} 1100 230 0 1 {name=l30 lab=nr1}
C {lab_pin.sym} 1080 200 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1250 200 0 0 {name=R2 L=30 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 170 0 1 {name=l32 lab=nr1}
C {lab_pin.sym} 1250 230 0 1 {name=l33 lab=nr2}
C {lab_pin.sym} 1230 200 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 200 0 0 {name=R3 L=30 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 1 {name=l35 lab=nr2}
C {lab_pin.sym} 1400 230 0 1 {name=l36 lab=nr3}
C {lab_pin.sym} 1380 200 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1550 200 0 0 {name=R4 L=30 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1550 170 0 1 {name=l38 lab=nr3}
C {lab_pin.sym} 1550 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1530 200 0 0 {name=l40 lab=vss}
T {4 x 14.7 kOhm sets 1 uA a branch at tt; four equal segments so the layout folds} 1100 260 0 0 0.2 0.2 {}
T {Enable} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MINN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=en_n}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=en}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MINP W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, drives gates only} 40 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=en}
C {lab_pin.sym} 20 530 0 1 {name=l47 lab=en_n}
C {lab_pin.sym} 20 500 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPOFF W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulls pbias to vdd when disabled; minimum size, it only fights leakage} 340 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l50 lab=en}
C {lab_pin.sym} 320 530 0 1 {name=l51 lab=pbias}
C {lab_pin.sym} 320 500 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNOFF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds na at vss when disabled} 340 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 670 0 1 {name=l53 lab=na}
C {lab_pin.sym} 280 700 0 0 {name=l54 lab=en_n}
C {lab_pin.sym} 320 730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l56 lab=vss}
T {Start-up and zero-current sense; idle is high while the loop carries no current} 700 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MPL5 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 680 500 0 0 {name=l58 lab=en_n}
C {lab_pin.sym} 720 530 0 1 {name=l59 lab=sl[5]}
C {lab_pin.sym} 720 500 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MPL0 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {six 0.42/15 devices in series, MPL5 to MPL0: about 0.1 uA pull-up on s; L = 20 has no valid bin at ss} 740 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 670 0 1 {name=l65 lab=sl[1]}
C {lab_pin.sym} 680 700 0 0 {name=l66 lab=en_n}
C {lab_pin.sym} 720 730 0 1 {name=l67 lab=idle}
C {lab_pin.sym} 720 700 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 850 0 0 {name=MSS W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of MN1: sinks 0.5 uA when running, so s falls once the loop carries about 15% of its current} 740 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 820 0 1 {name=l69 lab=idle}
C {lab_pin.sym} 680 850 0 0 {name=l70 lab=na}
C {lab_pin.sym} 720 880 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 720 850 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=MSD W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds s high while disabled, so bias_ok starts low} 1140 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 470 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1080 500 0 0 {name=l74 lab=en}
C {lab_pin.sym} 1120 530 0 1 {name=l75 lab=idle}
C {lab_pin.sym} 1120 500 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 700 0 0 {name=MST W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {injects a few uA into the mirror diode while s is high; low Vt so it turns on with s near 0.4 V at ss_cold} 1140 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 670 0 1 {name=l77 lab=pbias}
C {lab_pin.sym} 1080 700 0 0 {name=l78 lab=idle}
C {lab_pin.sym} 1120 730 0 1 {name=l79 lab=st}
C {lab_pin.sym} 1120 700 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 850 0 0 {name=MSTE W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {breaks the start-up path when disabled} 1140 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 820 0 1 {name=l81 lab=st}
C {lab_pin.sym} 1080 850 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1120 880 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1120 850 0 1 {name=l84 lab=vss}
T {bias_ok = NOR(s, en_n)} 1500 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MOC W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 x min W: two in series} 1540 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 470 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l86 lab=idle}
C {lab_pin.sym} 1520 530 0 1 {name=l87 lab=no1}
C {lab_pin.sym} 1520 500 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MOD W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l89 lab=no1}
C {lab_pin.sym} 1480 600 0 0 {name=l90 lab=en_n}
C {lab_pin.sym} 1520 630 0 1 {name=l91 lab=bias_ok}
C {lab_pin.sym} 1520 600 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MOA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l93 lab=bias_ok}
C {lab_pin.sym} 1480 750 0 0 {name=l94 lab=idle}
C {lab_pin.sym} 1520 780 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1520 750 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 750 0 0 {name=MOB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 720 0 1 {name=l97 lab=bias_ok}
C {lab_pin.sym} 1680 750 0 0 {name=l98 lab=en_n}
C {lab_pin.sym} 1720 780 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1720 750 0 1 {name=l100 lab=vss}
T {Estimated wire loads, 2 fF a high-impedance node} 0 960 0 0 0.3 0.3 {}
C {capa.sym} 0 1050 0 0 {name=CW1 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 0 1020 0 1 {name=l101 lab=na}
C {lab_pin.sym} 0 1080 0 1 {name=l102 lab=vss}
C {capa.sym} 150 1050 0 0 {name=CW2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 150 1020 0 1 {name=l103 lab=pbias}
C {lab_pin.sym} 150 1080 0 1 {name=l104 lab=vss}
C {capa.sym} 300 1050 0 0 {name=CW3 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 300 1020 0 1 {name=l105 lab=idle}
C {lab_pin.sym} 300 1080 0 1 {name=l106 lab=vss}
C {capa.sym} 450 1050 0 0 {name=CW4 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 450 1020 0 1 {name=l107 lab=ns}
C {lab_pin.sym} 450 1080 0 1 {name=l108 lab=vss}
C {capa.sym} 600 1050 0 0 {name=CW5 value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 600 1020 0 1 {name=l141 lab=pbias}
C {lab_pin.sym} 600 1080 0 1 {name=l142 lab=vss}
C {capa.sym} 750 1050 0 0 {name=CW6 value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 750 1020 0 1 {name=l143 lab=idle}
C {lab_pin.sym} 750 1080 0 1 {name=l144 lab=vss}
T {10 fF on pbias and idle, the lines that run to the comparator} 600 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MPL4 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l125 lab=sl[5]}
C {lab_pin.sym} 2080 500 0 0 {name=l126 lab=en_n}
C {lab_pin.sym} 2120 530 0 1 {name=l127 lab=sl[4]}
C {lab_pin.sym} 2120 500 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPL3 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l129 lab=sl[4]}
C {lab_pin.sym} 2080 600 0 0 {name=l130 lab=en_n}
C {lab_pin.sym} 2120 630 0 1 {name=l131 lab=sl[3]}
C {lab_pin.sym} 2120 600 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 700 0 0 {name=MPL2 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l133 lab=sl[3]}
C {lab_pin.sym} 2080 700 0 0 {name=l134 lab=en_n}
C {lab_pin.sym} 2120 730 0 1 {name=l135 lab=sl[2]}
C {lab_pin.sym} 2120 700 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MPL1 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l137 lab=sl[2]}
C {lab_pin.sym} 2080 800 0 0 {name=l138 lab=en_n}
C {lab_pin.sym} 2120 830 0 1 {name=l139 lab=sl[1]}
C {lab_pin.sym} 2120 800 0 1 {name=l140 lab=vdd}
