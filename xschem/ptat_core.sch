v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT core} 0 -460 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the specification or the sizing equations, and the topology in pacebias/netlist.py, rather than this file.} 0 -400 0 0 0.3 0.3 {}
T {PTAT pair and RB} -40 -110 0 0 0.4 0.4 {}
T {PMOS mirror} -40 350 0 0 0.4 0.4 {}
T {Loop cascodes} 590 350 0 0 0.4 0.4 {}
T {Start-up} -40 810 0 0 0.4 0.4 {}
T {Cascode bias} 590 810 0 0 0.4 0.4 {}
T {Dummies} 940 810 0 0 0.4 0.4 {}
N 20 -30 20 -50 {lab=d1}
N -20 0 -40 0 {lab=ng}
N 20 30 20 50 {lab=vss}
N 20 0 40 0 {lab=vss}
N 200 -30 200 -50 {lab=d2}
N 160 0 140 0 {lab=ng}
N 200 30 200 50 {lab=rb}
N 200 0 220 0 {lab=vss}
N 360 -30 360 -50 {lab=rb}
N 360 30 360 50 {lab=rb_1}
N 380 0 400 0 {lab=vss}
N 460 -30 460 -50 {lab=rb_1}
N 460 30 460 50 {lab=rb_2}
N 480 0 500 0 {lab=vss}
N 560 -30 560 -50 {lab=rb_2}
N 560 30 560 50 {lab=rb_3}
N 580 0 600 0 {lab=vss}
N 660 -30 660 -50 {lab=rb_3}
N 660 30 660 50 {lab=rb_4}
N 680 0 700 0 {lab=vss}
N 760 -30 760 -50 {lab=rb_4}
N 760 30 760 50 {lab=rb_5}
N 780 0 800 0 {lab=vss}
N 860 -30 860 -50 {lab=rb_5}
N 860 30 860 50 {lab=rb_6}
N 880 0 900 0 {lab=vss}
N 960 -30 960 -50 {lab=rb_6}
N 960 30 960 50 {lab=rb_7}
N 980 0 1000 0 {lab=vss}
N 1060 -30 1060 -50 {lab=rb_7}
N 1060 30 1060 50 {lab=rb_8}
N 1080 0 1100 0 {lab=vss}
N 1160 -30 1160 -50 {lab=rb_8}
N 1160 30 1160 50 {lab=rb_9}
N 1180 0 1200 0 {lab=vss}
N 1260 -30 1260 -50 {lab=rb_9}
N 1260 30 1260 50 {lab=rb_10}
N 1280 0 1300 0 {lab=vss}
N 1360 -30 1360 -50 {lab=rb_10}
N 1360 30 1360 50 {lab=rb_11}
N 1380 0 1400 0 {lab=vss}
N 1460 -30 1460 -50 {lab=rb_11}
N 1460 30 1460 50 {lab=vss}
N 1480 0 1500 0 {lab=vss}
N 20 430 20 410 {lab=vdd}
N -20 460 -40 460 {lab=pg}
N 20 490 20 510 {lab=a1}
N 20 460 40 460 {lab=vdd}
N 200 430 200 410 {lab=vdd}
N 160 460 140 460 {lab=pg}
N 200 490 200 510 {lab=a2}
N 200 460 220 460 {lab=vdd}
N 380 430 380 410 {lab=vdd}
N 340 460 320 460 {lab=pg}
N 380 490 380 510 {lab=nc}
N 380 460 400 460 {lab=vdd}
N 650 430 650 410 {lab=ng}
N 610 460 590 460 {lab=nc}
N 650 490 650 510 {lab=d1}
N 650 460 670 460 {lab=vss}
N 830 430 830 410 {lab=pg}
N 790 460 770 460 {lab=nc}
N 830 490 830 510 {lab=d2}
N 830 460 850 460 {lab=vss}
N 1010 430 1010 410 {lab=a1}
N 970 460 950 460 {lab=pc}
N 1010 490 1010 510 {lab=ng}
N 1010 460 1030 460 {lab=vdd}
N 1190 430 1190 410 {lab=a2}
N 1150 460 1130 460 {lab=pc}
N 1190 490 1190 510 {lab=pg}
N 1190 460 1210 460 {lab=vdd}
N 20 890 20 870 {lab=su}
N -20 920 -40 920 {lab=ng}
N 20 950 20 970 {lab=vss}
N 20 920 40 920 {lab=vss}
N 200 890 200 870 {lab=vdd}
N 160 920 140 920 {lab=vdd}
N 200 950 200 970 {lab=su}
N 200 920 220 920 {lab=vdd}
N 380 890 380 870 {lab=pg}
N 340 920 320 920 {lab=su}
N 380 950 380 970 {lab=vss}
N 380 920 400 920 {lab=vss}
N 630 890 610 890 {lab=vdd}
N 630 910 610 910 {lab=vss}
N 630 930 610 930 {lab=nc}
N 630 950 610 950 {lab=pc}
N 1000 890 1000 870 {lab=vss}
N 960 920 940 920 {lab=vss}
N 1000 950 1000 970 {lab=vss}
N 1000 920 1020 920 {lab=vss}
N 1180 890 1180 870 {lab=vdd}
N 1140 920 1120 920 {lab=vdd}
N 1180 950 1180 970 {lab=vdd}
N 1180 920 1200 920 {lab=vdd}
N 1340 890 1340 870 {lab=vss}
N 1340 950 1340 970 {lab=vss}
N 1360 920 1380 920 {lab=vss}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=pg}
C {iopin.sym} -200 90 0 0 {name=p4 lab=pc}
C {iopin.sym} -200 120 0 0 {name=p5 lab=nc}
C {iopin.sym} -200 150 0 0 {name=p6 lab=ng}
C {iopin.sym} -200 180 0 0 {name=p7 lab=rb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=mn1 L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 0 0 0 {name=mn2 L=4 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 -50 1 0 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=ng}
C {lab_pin.sym} 200 50 3 0 {name=l7 sig_type=std_logic lab=rb}
C {lab_pin.sym} 220 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 0 2 0 {name=rb1 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 360 -50 1 0 {name=l9 sig_type=std_logic lab=rb}
C {lab_pin.sym} 360 50 3 0 {name=l10 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 400 0 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 0 2 0 {name=rb2 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 460 -50 1 0 {name=l12 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 460 50 3 0 {name=l13 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 500 0 2 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 0 2 0 {name=rb3 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 560 -50 1 0 {name=l15 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 560 50 3 0 {name=l16 sig_type=std_logic lab=rb_3}
C {lab_pin.sym} 600 0 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 0 2 0 {name=rb4 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 660 -50 1 0 {name=l18 sig_type=std_logic lab=rb_3}
C {lab_pin.sym} 660 50 3 0 {name=l19 sig_type=std_logic lab=rb_4}
C {lab_pin.sym} 700 0 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 760 0 2 0 {name=rb5 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 760 -50 1 0 {name=l21 sig_type=std_logic lab=rb_4}
C {lab_pin.sym} 760 50 3 0 {name=l22 sig_type=std_logic lab=rb_5}
C {lab_pin.sym} 800 0 2 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 0 2 0 {name=rb6 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 -50 1 0 {name=l24 sig_type=std_logic lab=rb_5}
C {lab_pin.sym} 860 50 3 0 {name=l25 sig_type=std_logic lab=rb_6}
C {lab_pin.sym} 900 0 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 0 2 0 {name=rb7 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 960 -50 1 0 {name=l27 sig_type=std_logic lab=rb_6}
C {lab_pin.sym} 960 50 3 0 {name=l28 sig_type=std_logic lab=rb_7}
C {lab_pin.sym} 1000 0 2 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1060 0 2 0 {name=rb8 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1060 -50 1 0 {name=l30 sig_type=std_logic lab=rb_7}
C {lab_pin.sym} 1060 50 3 0 {name=l31 sig_type=std_logic lab=rb_8}
C {lab_pin.sym} 1100 0 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1160 0 2 0 {name=rb9 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1160 -50 1 0 {name=l33 sig_type=std_logic lab=rb_8}
C {lab_pin.sym} 1160 50 3 0 {name=l34 sig_type=std_logic lab=rb_9}
C {lab_pin.sym} 1200 0 2 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 0 2 0 {name=rb10 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1260 -50 1 0 {name=l36 sig_type=std_logic lab=rb_9}
C {lab_pin.sym} 1260 50 3 0 {name=l37 sig_type=std_logic lab=rb_10}
C {lab_pin.sym} 1300 0 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 0 2 0 {name=rb11 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1360 -50 1 0 {name=l39 sig_type=std_logic lab=rb_10}
C {lab_pin.sym} 1360 50 3 0 {name=l40 sig_type=std_logic lab=rb_11}
C {lab_pin.sym} 1400 0 2 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1460 0 2 0 {name=rb12 L=19.83 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1460 -50 1 0 {name=l42 sig_type=std_logic lab=rb_11}
C {lab_pin.sym} 1460 50 3 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 460 0 0 {name=mp1 L=8 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 1 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 460 0 0 {name=l46 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 510 3 0 {name=l47 sig_type=std_logic lab=a1}
C {lab_pin.sym} 40 460 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 460 0 0 {name=mp2 L=8 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 410 1 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 460 0 0 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 200 510 3 0 {name=l51 sig_type=std_logic lab=a2}
C {lab_pin.sym} 220 460 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 460 0 0 {name=mp3 L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 410 1 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 460 0 0 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 510 3 0 {name=l55 sig_type=std_logic lab=nc}
C {lab_pin.sym} 400 460 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 630 460 0 0 {name=mnc1 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 650 410 1 0 {name=l57 sig_type=std_logic lab=ng}
C {lab_pin.sym} 590 460 0 0 {name=l58 sig_type=std_logic lab=nc}
C {lab_pin.sym} 650 510 3 0 {name=l59 sig_type=std_logic lab=d1}
C {lab_pin.sym} 670 460 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 810 460 0 0 {name=mnc2 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 830 410 1 0 {name=l61 sig_type=std_logic lab=pg}
C {lab_pin.sym} 770 460 0 0 {name=l62 sig_type=std_logic lab=nc}
C {lab_pin.sym} 830 510 3 0 {name=l63 sig_type=std_logic lab=d2}
C {lab_pin.sym} 850 460 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 990 460 0 0 {name=mpc1 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1010 410 1 0 {name=l65 sig_type=std_logic lab=a1}
C {lab_pin.sym} 950 460 0 0 {name=l66 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1010 510 3 0 {name=l67 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1030 460 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1170 460 0 0 {name=mpc2 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1190 410 1 0 {name=l69 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1130 460 0 0 {name=l70 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1190 510 3 0 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1210 460 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 920 0 0 {name=mns L=8 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 1 0 {name=l73 sig_type=std_logic lab=su}
C {lab_pin.sym} -40 920 0 0 {name=l74 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 970 3 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 920 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 920 0 0 {name=mpl L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 870 1 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 920 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 970 3 0 {name=l79 sig_type=std_logic lab=su}
C {lab_pin.sym} 220 920 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 920 0 0 {name=mni L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 870 1 0 {name=l81 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 920 0 0 {name=l82 sig_type=std_logic lab=su}
C {lab_pin.sym} 380 970 3 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 920 2 0 {name=l84 sig_type=std_logic lab=vss}
C {cascode_bias.sym} 710 920 0 0 {name=xbias}
C {lab_pin.sym} 610 890 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 610 910 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 610 930 0 0 {name=l87 sig_type=std_logic lab=nc}
C {lab_pin.sym} 610 950 0 0 {name=l88 sig_type=std_logic lab=pc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 920 0 0 {name=dmn L=4 W=4 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 870 1 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 920 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 970 3 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 920 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 920 0 0 {name=dmp L=8 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 870 1 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 920 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 970 3 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 920 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 920 2 0 {name=drb L=19.83 model=res_xhigh_po_0p35 mult=2 spiceprefix=X}
C {lab_pin.sym} 1340 870 1 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 970 3 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 920 2 0 {name=l99 sig_type=std_logic lab=vss}
