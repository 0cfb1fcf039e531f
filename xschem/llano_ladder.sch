v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {llano_ladder: rail and reference ladders} -200 -420 0 0 0.5 0.5 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=vref}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=en}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=hys}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=hys_n}
C {opin.sym} -100 -300 0 0 {name=p7 lab=vdiv}
C {opin.sym} -100 -270 0 0 {name=p8 lab=vrefd}
C {opin.sym} -100 -240 0 0 {name=p9 lab=ref_ok}
T {Every ladder resistor is the same 0.69 x 6.8 um unit, about 3.7 kOhm, so process and temperature cancel in the ratio} 0 -100 0 0 0.3 0.3 {}
T {Rail ladder: 162 units, falling tap at 60 (1.6200 V), rising tap at 59 (1.6475 V)} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=MHD W=50 L=0.25 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {header: L = 0.25 because a 0.15 pfet leaks 57 nA/um at ff_hot; W = 50 keeps it under 100 Ohm at ss_cold} 40 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 20 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 50 0 0 {name=l2 lab=en_n}
C {lab_pin.sym} 20 80 0 1 {name=l3 lab=rl[162]}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 200 0 0 {name=RL[161:1] L=6.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=rl[162:2]}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=rl[161:1]}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 200 0 0 {name=RL0 L=6.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l8 lab=rl[1]}
C {lab_pin.sym} 200 230 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=vss}
T {Reference ladder: 2 x 162 units from vref, tap vrefd at the middle, footer at the bottom} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 450 0 0 {name=RR323 L=6.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 420 0 1 {name=l11 lab=vref}
C {lab_pin.sym} 0 480 0 1 {name=l12 lab=rr[323]}
C {lab_pin.sym} -20 450 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 450 0 0 {name=RR[322:163] L=6.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 420 0 1 {name=l14 lab=rr[323:164]}
C {lab_pin.sym} 200 480 0 1 {name=l15 lab=rr[322:163]}
C {lab_pin.sym} 180 450 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 450 0 0 {name=RR162 L=6.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 420 0 1 {name=l17 lab=rr[163]}
C {lab_pin.sym} 400 480 0 1 {name=l18 lab=vrefd}
C {lab_pin.sym} 380 450 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 450 0 0 {name=RR161 L=6.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 420 0 1 {name=l20 lab=vrefd}
C {lab_pin.sym} 600 480 0 1 {name=l21 lab=rr[161]}
C {lab_pin.sym} 580 450 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 450 0 0 {name=RR[160:1] L=6.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 420 0 1 {name=l23 lab=rr[161:2]}
C {lab_pin.sym} 800 480 0 1 {name=l24 lab=rr[160:1]}
C {lab_pin.sym} 780 450 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 450 0 0 {name=RR0 L=6.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 420 0 1 {name=l26 lab=rr[1]}
C {lab_pin.sym} 1000 480 0 1 {name=l27 lab=rfoot}
C {lab_pin.sym} 980 450 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MFT W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {footer: about 60 Ohm, cuts the ladder so vrefd rests at vref in power-down} 1240 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 420 0 1 {name=l29 lab=rfoot}
C {lab_pin.sym} 1180 450 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1220 480 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 450 0 1 {name=l32 lab=vss}
T {Tap mux: hys = 1 selects the falling tap} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MTFN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l33 lab=vdiv}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=hys}
C {lab_pin.sym} 20 730 0 1 {name=l35 lab=rl[60]}
C {lab_pin.sym} 20 700 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 700 0 0 {name=MTFP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l37 lab=rl[60]}
C {lab_pin.sym} 180 700 0 0 {name=l38 lab=hys_n}
C {lab_pin.sym} 220 730 0 1 {name=l39 lab=vdiv}
C {lab_pin.sym} 220 700 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MTRN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l41 lab=vdiv}
C {lab_pin.sym} 380 700 0 0 {name=l42 lab=hys_n}
C {lab_pin.sym} 420 730 0 1 {name=l43 lab=rl[59]}
C {lab_pin.sym} 420 700 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=MTRP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l45 lab=rl[59]}
C {lab_pin.sym} 580 700 0 0 {name=l46 lab=hys}
C {lab_pin.sym} 620 730 0 1 {name=l47 lab=vdiv}
C {lab_pin.sym} 620 700 0 1 {name=l48 lab=vdd}
T {lvt transmission gates, so one side still conducts with a 0.8 V rail; they carry no DC} 40 760 0 0 0.2 0.2 {}
T {Enable inverter} 900 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MNP W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 880 700 0 0 {name=l50 lab=en}
C {lab_pin.sym} 920 730 0 1 {name=l51 lab=en_n}
C {lab_pin.sym} 920 700 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l53 lab=en_n}
C {lab_pin.sym} 880 800 0 0 {name=l54 lab=en}
C {lab_pin.sym} 920 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l56 lab=vss}
T {Reference detector: vref sees gates only; the first stage is cut in power-down} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MRH W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=en_n}
C {lab_pin.sym} 20 1030 0 1 {name=l59 lab=rh}
C {lab_pin.sym} 20 1000 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MR1P W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak long pull-up: threshold near 0.5 V, and little crowbar current with vref at 1.2 V} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l61 lab=rh}
C {lab_pin.sym} -20 1100 0 0 {name=l62 lab=vref}
C {lab_pin.sym} 20 1130 0 1 {name=l63 lab=r1}
C {lab_pin.sym} 20 1100 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MR1N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l65 lab=r1}
C {lab_pin.sym} -20 1250 0 0 {name=l66 lab=vref}
C {lab_pin.sym} 20 1280 0 1 {name=l67 lab=rf}
C {lab_pin.sym} 20 1250 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MRF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l69 lab=rf}
C {lab_pin.sym} -20 1400 0 0 {name=l70 lab=en}
C {lab_pin.sym} 20 1430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MRU W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds r1 high in power-down, so ref_ok is 0} 340 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1070 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l74 lab=en}
C {lab_pin.sym} 320 1130 0 1 {name=l75 lab=r1}
C {lab_pin.sym} 320 1100 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MR2P W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l78 lab=r1}
C {lab_pin.sym} 620 1130 0 1 {name=l79 lab=ref_ok}
C {lab_pin.sym} 620 1100 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MR2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l81 lab=ref_ok}
C {lab_pin.sym} 580 1250 0 0 {name=l82 lab=r1}
C {lab_pin.sym} 620 1280 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 620 1250 0 1 {name=l84 lab=vss}
T {Estimated wire loads, 2 fF a high-impedance node} 900 920 0 0 0.3 0.3 {}
C {capa.sym} 900 1000 0 0 {name=CW1 value=2f m=1}
C {lab_pin.sym} 900 970 0 1 {name=l85 lab=vdiv}
C {lab_pin.sym} 900 1030 0 1 {name=l86 lab=vss}
C {capa.sym} 1050 1000 0 0 {name=CW2 value=2f m=1}
C {lab_pin.sym} 1050 970 0 1 {name=l87 lab=vrefd}
C {lab_pin.sym} 1050 1030 0 1 {name=l88 lab=vss}
C {capa.sym} 1200 1000 0 0 {name=CW3 value=2f m=1}
C {lab_pin.sym} 1200 970 0 1 {name=l89 lab=r1}
C {lab_pin.sym} 1200 1030 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 700 0 0 {name=RB L=320 model=res_high_po_0p35 spiceprefix=X mult=1}
T {bleed, about 300 kOhm: holds vdiv at the rising tap when neither gate conducts at a low rail; it moves the falling trip by under 1 mV} 640 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 670 0 1 {name=l91 lab=vdiv}
C {lab_pin.sym} 800 730 0 1 {name=l92 lab=rl[59]}
C {lab_pin.sym} 780 700 0 0 {name=l93 lab=vss}
