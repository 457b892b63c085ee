v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Distribution mirror} 0 -460 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the specification or the sizing equations, and the topology in pacebias/netlist.py, rather than this file.} 0 -400 0 0 0.3 0.3 {}
T {MD and its cascode} -40 -110 0 0 0.4 0.4 {}
T {Sinks} -40 510 0 0 0.4 0.4 {}
T {Sink cascodes} -40 1130 0 0 0.4 0.4 {}
T {Dummies} -40 1590 0 0 0.4 0.4 {}
N 20 -30 20 -50 {lab=dd}
N -20 0 -40 0 {lab=sum}
N 20 30 20 50 {lab=md_1}
N 20 0 40 0 {lab=vss}
N 20 130 20 110 {lab=md_1}
N -20 160 -40 160 {lab=sum}
N 20 190 20 210 {lab=vss}
N 20 160 40 160 {lab=vss}
N 200 -30 200 -50 {lab=sum}
N 160 0 140 0 {lab=pc}
N 200 30 200 50 {lab=dd}
N 200 0 220 0 {lab=vss}
N 20 590 20 570 {lab=do1}
N -20 620 -40 620 {lab=sum}
N 20 650 20 670 {lab=mo1_1}
N 20 620 40 620 {lab=vss}
N 20 750 20 730 {lab=mo1_1}
N -20 780 -40 780 {lab=sum}
N 20 810 20 830 {lab=vss}
N 20 780 40 780 {lab=vss}
N 200 590 200 570 {lab=do2}
N 160 620 140 620 {lab=sum}
N 200 650 200 670 {lab=mo2_1}
N 200 620 220 620 {lab=vss}
N 200 750 200 730 {lab=mo2_1}
N 160 780 140 780 {lab=sum}
N 200 810 200 830 {lab=vss}
N 200 780 220 780 {lab=vss}
N 380 590 380 570 {lab=do3}
N 340 620 320 620 {lab=sum}
N 380 650 380 670 {lab=mo3_1}
N 380 620 400 620 {lab=vss}
N 380 750 380 730 {lab=mo3_1}
N 340 780 320 780 {lab=sum}
N 380 810 380 830 {lab=vss}
N 380 780 400 780 {lab=vss}
N 560 590 560 570 {lab=do4}
N 520 620 500 620 {lab=sum}
N 560 650 560 670 {lab=mo4_1}
N 560 620 580 620 {lab=vss}
N 560 750 560 730 {lab=mo4_1}
N 520 780 500 780 {lab=sum}
N 560 810 560 830 {lab=vss}
N 560 780 580 780 {lab=vss}
N 740 590 740 570 {lab=do5}
N 700 620 680 620 {lab=sum}
N 740 650 740 670 {lab=mo5_1}
N 740 620 760 620 {lab=vss}
N 740 750 740 730 {lab=mo5_1}
N 700 780 680 780 {lab=sum}
N 740 810 740 830 {lab=vss}
N 740 780 760 780 {lab=vss}
N 920 590 920 570 {lab=do6}
N 880 620 860 620 {lab=sum}
N 920 650 920 670 {lab=mo6_1}
N 920 620 940 620 {lab=vss}
N 920 750 920 730 {lab=mo6_1}
N 880 780 860 780 {lab=sum}
N 920 810 920 830 {lab=vss}
N 920 780 940 780 {lab=vss}
N 1100 590 1100 570 {lab=do7}
N 1060 620 1040 620 {lab=sum}
N 1100 650 1100 670 {lab=mo7_1}
N 1100 620 1120 620 {lab=vss}
N 1100 750 1100 730 {lab=mo7_1}
N 1060 780 1040 780 {lab=sum}
N 1100 810 1100 830 {lab=vss}
N 1100 780 1120 780 {lab=vss}
N 1280 590 1280 570 {lab=do8}
N 1240 620 1220 620 {lab=sum}
N 1280 650 1280 670 {lab=mo8_1}
N 1280 620 1300 620 {lab=vss}
N 1280 750 1280 730 {lab=mo8_1}
N 1240 780 1220 780 {lab=sum}
N 1280 810 1280 830 {lab=vss}
N 1280 780 1300 780 {lab=vss}
N 20 1210 20 1190 {lab=out1}
N -20 1240 -40 1240 {lab=pc}
N 20 1270 20 1290 {lab=do1}
N 20 1240 40 1240 {lab=vss}
N 200 1210 200 1190 {lab=out2}
N 160 1240 140 1240 {lab=pc}
N 200 1270 200 1290 {lab=do2}
N 200 1240 220 1240 {lab=vss}
N 380 1210 380 1190 {lab=out3}
N 340 1240 320 1240 {lab=pc}
N 380 1270 380 1290 {lab=do3}
N 380 1240 400 1240 {lab=vss}
N 560 1210 560 1190 {lab=out4}
N 520 1240 500 1240 {lab=pc}
N 560 1270 560 1290 {lab=do4}
N 560 1240 580 1240 {lab=vss}
N 740 1210 740 1190 {lab=out5}
N 700 1240 680 1240 {lab=pc}
N 740 1270 740 1290 {lab=do5}
N 740 1240 760 1240 {lab=vss}
N 920 1210 920 1190 {lab=out6}
N 880 1240 860 1240 {lab=pc}
N 920 1270 920 1290 {lab=do6}
N 920 1240 940 1240 {lab=vss}
N 1100 1210 1100 1190 {lab=out7}
N 1060 1240 1040 1240 {lab=pc}
N 1100 1270 1100 1290 {lab=do7}
N 1100 1240 1120 1240 {lab=vss}
N 1280 1210 1280 1190 {lab=out8}
N 1240 1240 1220 1240 {lab=pc}
N 1280 1270 1280 1290 {lab=do8}
N 1280 1240 1300 1240 {lab=vss}
N 20 1670 20 1650 {lab=vss}
N -20 1700 -40 1700 {lab=vss}
N 20 1730 20 1750 {lab=vss}
N 20 1700 40 1700 {lab=vss}
N 200 1670 200 1650 {lab=vss}
N 160 1700 140 1700 {lab=vss}
N 200 1730 200 1750 {lab=vss}
N 200 1700 220 1700 {lab=vss}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 30 0 0 {name=p2 lab=pc}
C {iopin.sym} -200 60 0 0 {name=p3 lab=sum}
C {iopin.sym} -200 90 0 0 {name=p4 lab=out1}
C {iopin.sym} -200 120 0 0 {name=p5 lab=out2}
C {iopin.sym} -200 150 0 0 {name=p6 lab=out3}
C {iopin.sym} -200 180 0 0 {name=p7 lab=out4}
C {iopin.sym} -200 210 0 0 {name=p8 lab=out5}
C {iopin.sym} -200 240 0 0 {name=p9 lab=out6}
C {iopin.sym} -200 270 0 0 {name=p10 lab=out7}
C {iopin.sym} -200 300 0 0 {name=p11 lab=out8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=md1 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=dd}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=sum}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=md_1}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=md2 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 110 1 0 {name=l5 sig_type=std_logic lab=md_1}
C {lab_pin.sym} -40 160 0 0 {name=l6 sig_type=std_logic lab=sum}
C {lab_pin.sym} 20 210 3 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 160 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 0 0 0 {name=mdc L=2 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 -50 1 0 {name=l9 sig_type=std_logic lab=sum}
C {lab_pin.sym} 140 0 0 0 {name=l10 sig_type=std_logic lab=pc}
C {lab_pin.sym} 200 50 3 0 {name=l11 sig_type=std_logic lab=dd}
C {lab_pin.sym} 220 0 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 620 0 0 {name=mo11 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 1 0 {name=l13 sig_type=std_logic lab=do1}
C {lab_pin.sym} -40 620 0 0 {name=l14 sig_type=std_logic lab=sum}
C {lab_pin.sym} 20 670 3 0 {name=l15 sig_type=std_logic lab=mo1_1}
C {lab_pin.sym} 40 620 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=mo12 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 730 1 0 {name=l17 sig_type=std_logic lab=mo1_1}
C {lab_pin.sym} -40 780 0 0 {name=l18 sig_type=std_logic lab=sum}
C {lab_pin.sym} 20 830 3 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 780 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 620 0 0 {name=mo21 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 570 1 0 {name=l21 sig_type=std_logic lab=do2}
C {lab_pin.sym} 140 620 0 0 {name=l22 sig_type=std_logic lab=sum}
C {lab_pin.sym} 200 670 3 0 {name=l23 sig_type=std_logic lab=mo2_1}
C {lab_pin.sym} 220 620 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 780 0 0 {name=mo22 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 730 1 0 {name=l25 sig_type=std_logic lab=mo2_1}
C {lab_pin.sym} 140 780 0 0 {name=l26 sig_type=std_logic lab=sum}
C {lab_pin.sym} 200 830 3 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 780 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 620 0 0 {name=mo31 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 570 1 0 {name=l29 sig_type=std_logic lab=do3}
C {lab_pin.sym} 320 620 0 0 {name=l30 sig_type=std_logic lab=sum}
C {lab_pin.sym} 380 670 3 0 {name=l31 sig_type=std_logic lab=mo3_1}
C {lab_pin.sym} 400 620 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 780 0 0 {name=mo32 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 730 1 0 {name=l33 sig_type=std_logic lab=mo3_1}
C {lab_pin.sym} 320 780 0 0 {name=l34 sig_type=std_logic lab=sum}
C {lab_pin.sym} 380 830 3 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 780 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 620 0 0 {name=mo41 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 570 1 0 {name=l37 sig_type=std_logic lab=do4}
C {lab_pin.sym} 500 620 0 0 {name=l38 sig_type=std_logic lab=sum}
C {lab_pin.sym} 560 670 3 0 {name=l39 sig_type=std_logic lab=mo4_1}
C {lab_pin.sym} 580 620 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 780 0 0 {name=mo42 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 730 1 0 {name=l41 sig_type=std_logic lab=mo4_1}
C {lab_pin.sym} 500 780 0 0 {name=l42 sig_type=std_logic lab=sum}
C {lab_pin.sym} 560 830 3 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 780 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 620 0 0 {name=mo51 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 570 1 0 {name=l45 sig_type=std_logic lab=do5}
C {lab_pin.sym} 680 620 0 0 {name=l46 sig_type=std_logic lab=sum}
C {lab_pin.sym} 740 670 3 0 {name=l47 sig_type=std_logic lab=mo5_1}
C {lab_pin.sym} 760 620 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 780 0 0 {name=mo52 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 730 1 0 {name=l49 sig_type=std_logic lab=mo5_1}
C {lab_pin.sym} 680 780 0 0 {name=l50 sig_type=std_logic lab=sum}
C {lab_pin.sym} 740 830 3 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 780 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 620 0 0 {name=mo61 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 570 1 0 {name=l53 sig_type=std_logic lab=do6}
C {lab_pin.sym} 860 620 0 0 {name=l54 sig_type=std_logic lab=sum}
C {lab_pin.sym} 920 670 3 0 {name=l55 sig_type=std_logic lab=mo6_1}
C {lab_pin.sym} 940 620 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 780 0 0 {name=mo62 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 730 1 0 {name=l57 sig_type=std_logic lab=mo6_1}
C {lab_pin.sym} 860 780 0 0 {name=l58 sig_type=std_logic lab=sum}
C {lab_pin.sym} 920 830 3 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 780 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 620 0 0 {name=mo71 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 570 1 0 {name=l61 sig_type=std_logic lab=do7}
C {lab_pin.sym} 1040 620 0 0 {name=l62 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1100 670 3 0 {name=l63 sig_type=std_logic lab=mo7_1}
C {lab_pin.sym} 1120 620 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 780 0 0 {name=mo72 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 730 1 0 {name=l65 sig_type=std_logic lab=mo7_1}
C {lab_pin.sym} 1040 780 0 0 {name=l66 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1100 830 3 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 780 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 620 0 0 {name=mo81 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 570 1 0 {name=l69 sig_type=std_logic lab=do8}
C {lab_pin.sym} 1220 620 0 0 {name=l70 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1280 670 3 0 {name=l71 sig_type=std_logic lab=mo8_1}
C {lab_pin.sym} 1300 620 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 780 0 0 {name=mo82 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 730 1 0 {name=l73 sig_type=std_logic lab=mo8_1}
C {lab_pin.sym} 1220 780 0 0 {name=l74 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1280 830 3 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 780 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1240 0 0 {name=moc1 L=2 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1190 1 0 {name=l77 sig_type=std_logic lab=out1}
C {lab_pin.sym} -40 1240 0 0 {name=l78 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 1290 3 0 {name=l79 sig_type=std_logic lab=do1}
C {lab_pin.sym} 40 1240 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 1240 0 0 {name=moc2 L=2 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 1190 1 0 {name=l81 sig_type=std_logic lab=out2}
C {lab_pin.sym} 140 1240 0 0 {name=l82 sig_type=std_logic lab=pc}
C {lab_pin.sym} 200 1290 3 0 {name=l83 sig_type=std_logic lab=do2}
C {lab_pin.sym} 220 1240 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1240 0 0 {name=moc3 L=2 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1190 1 0 {name=l85 sig_type=std_logic lab=out3}
C {lab_pin.sym} 320 1240 0 0 {name=l86 sig_type=std_logic lab=pc}
C {lab_pin.sym} 380 1290 3 0 {name=l87 sig_type=std_logic lab=do3}
C {lab_pin.sym} 400 1240 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 1240 0 0 {name=moc4 L=2 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 1190 1 0 {name=l89 sig_type=std_logic lab=out4}
C {lab_pin.sym} 500 1240 0 0 {name=l90 sig_type=std_logic lab=pc}
C {lab_pin.sym} 560 1290 3 0 {name=l91 sig_type=std_logic lab=do4}
C {lab_pin.sym} 580 1240 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1240 0 0 {name=moc5 L=2 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1190 1 0 {name=l93 sig_type=std_logic lab=out5}
C {lab_pin.sym} 680 1240 0 0 {name=l94 sig_type=std_logic lab=pc}
C {lab_pin.sym} 740 1290 3 0 {name=l95 sig_type=std_logic lab=do5}
C {lab_pin.sym} 760 1240 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1240 0 0 {name=moc6 L=2 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1190 1 0 {name=l97 sig_type=std_logic lab=out6}
C {lab_pin.sym} 860 1240 0 0 {name=l98 sig_type=std_logic lab=pc}
C {lab_pin.sym} 920 1290 3 0 {name=l99 sig_type=std_logic lab=do6}
C {lab_pin.sym} 940 1240 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1240 0 0 {name=moc7 L=2 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1190 1 0 {name=l101 sig_type=std_logic lab=out7}
C {lab_pin.sym} 1040 1240 0 0 {name=l102 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1100 1290 3 0 {name=l103 sig_type=std_logic lab=do7}
C {lab_pin.sym} 1120 1240 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1240 0 0 {name=moc8 L=2 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1190 1 0 {name=l105 sig_type=std_logic lab=out8}
C {lab_pin.sym} 1220 1240 0 0 {name=l106 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1280 1290 3 0 {name=l107 sig_type=std_logic lab=do8}
C {lab_pin.sym} 1300 1240 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1700 0 0 {name=dmo L=20 W=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1650 1 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 1700 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1750 3 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1700 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 1700 0 0 {name=dmc L=2 W=4 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 1650 1 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1700 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1750 3 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1700 2 0 {name=l116 sig_type=std_logic lab=vss}
