v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTAT loop} 0 -460 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the specification or the sizing equations, and the topology in pacebias/netlist.py, rather than this file.} 0 -400 0 0 0.3 0.3 {}
T {Emitter copy and PNP} -40 -110 0 0 0.4 0.4 {}
T {Amplifier} -40 350 0 0 0.4 0.4 {}
T {Follower and RC} -40 810 0 0 0.4 0.4 {}
T {Dummies} -40 1910 0 0 0.4 0.4 {}
N 20 -30 20 -50 {lab=vdd}
N -20 0 -40 0 {lab=pg}
N 20 30 20 50 {lab=e}
N 20 0 40 0 {lab=vdd}
N 200 -30 200 -50 {lab=e}
N 160 0 140 0 {lab=vss}
N 200 30 200 50 {lab=vss}
N 20 430 20 410 {lab=vdd}
N -20 460 -40 460 {lab=pg}
N 20 490 20 510 {lab=t}
N 20 460 40 460 {lab=vdd}
N 200 430 200 410 {lab=t}
N 160 460 140 460 {lab=e}
N 200 490 200 510 {lab=f1}
N 200 460 220 460 {lab=t}
N 380 430 380 410 {lab=t}
N 340 460 320 460 {lab=rc}
N 380 490 380 510 {lab=f2}
N 380 460 400 460 {lab=t}
N 560 430 560 410 {lab=f1}
N 520 460 500 460 {lab=ng}
N 560 490 560 510 {lab=vss}
N 560 460 580 460 {lab=vss}
N 740 430 740 410 {lab=f2}
N 700 460 680 460 {lab=ng}
N 740 490 740 510 {lab=vss}
N 740 460 760 460 {lab=vss}
N 920 430 920 410 {lab=o1}
N 880 460 860 460 {lab=nc}
N 920 490 920 510 {lab=f1}
N 920 460 940 460 {lab=vss}
N 1100 430 1100 410 {lab=fg}
N 1060 460 1040 460 {lab=nc}
N 1100 490 1100 510 {lab=f2}
N 1100 460 1120 460 {lab=vss}
N 1280 430 1280 410 {lab=vdd}
N 1240 460 1220 460 {lab=o1}
N 1280 490 1280 510 {lab=ld1}
N 1280 460 1300 460 {lab=vdd}
N 1460 430 1460 410 {lab=vdd}
N 1420 460 1400 460 {lab=o1}
N 1460 490 1460 510 {lab=ld2}
N 1460 460 1480 460 {lab=vdd}
N 1640 430 1640 410 {lab=ld1}
N 1600 460 1580 460 {lab=pc}
N 1640 490 1640 510 {lab=o1}
N 1640 460 1660 460 {lab=vdd}
N 1820 430 1820 410 {lab=ld2}
N 1780 460 1760 460 {lab=pc}
N 1820 490 1820 510 {lab=fg}
N 1820 460 1840 460 {lab=vdd}
N 20 890 20 870 {lab=cp}
N -20 920 -40 920 {lab=fg}
N 20 950 20 970 {lab=rc}
N 20 920 40 920 {lab=vss}
N 180 890 180 870 {lab=rc}
N 180 950 180 970 {lab=rc_1}
N 200 920 220 920 {lab=vss}
N 280 890 280 870 {lab=rc_1}
N 280 950 280 970 {lab=rc_2}
N 300 920 320 920 {lab=vss}
N 380 890 380 870 {lab=rc_2}
N 380 950 380 970 {lab=rc_3}
N 400 920 420 920 {lab=vss}
N 480 890 480 870 {lab=rc_3}
N 480 950 480 970 {lab=rc_4}
N 500 920 520 920 {lab=vss}
N 580 890 580 870 {lab=rc_4}
N 580 950 580 970 {lab=rc_5}
N 600 920 620 920 {lab=vss}
N 680 890 680 870 {lab=rc_5}
N 680 950 680 970 {lab=rc_6}
N 700 920 720 920 {lab=vss}
N 780 890 780 870 {lab=rc_6}
N 780 950 780 970 {lab=rc_7}
N 800 920 820 920 {lab=vss}
N 880 890 880 870 {lab=rc_7}
N 880 950 880 970 {lab=rc_8}
N 900 920 920 920 {lab=vss}
N 980 890 980 870 {lab=rc_8}
N 980 950 980 970 {lab=rc_9}
N 1000 920 1020 920 {lab=vss}
N 1080 890 1080 870 {lab=rc_9}
N 1080 950 1080 970 {lab=rc_10}
N 1100 920 1120 920 {lab=vss}
N 1180 890 1180 870 {lab=rc_10}
N 1180 950 1180 970 {lab=rc_11}
N 1200 920 1220 920 {lab=vss}
N 1280 890 1280 870 {lab=rc_11}
N 1280 950 1280 970 {lab=rc_12}
N 1300 920 1320 920 {lab=vss}
N 180 1050 180 1030 {lab=rc_12}
N 180 1110 180 1130 {lab=rc_13}
N 200 1080 220 1080 {lab=vss}
N 280 1050 280 1030 {lab=rc_13}
N 280 1110 280 1130 {lab=rc_14}
N 300 1080 320 1080 {lab=vss}
N 380 1050 380 1030 {lab=rc_14}
N 380 1110 380 1130 {lab=rc_15}
N 400 1080 420 1080 {lab=vss}
N 480 1050 480 1030 {lab=rc_15}
N 480 1110 480 1130 {lab=rc_16}
N 500 1080 520 1080 {lab=vss}
N 580 1050 580 1030 {lab=rc_16}
N 580 1110 580 1130 {lab=rc_17}
N 600 1080 620 1080 {lab=vss}
N 680 1050 680 1030 {lab=rc_17}
N 680 1110 680 1130 {lab=rc_18}
N 700 1080 720 1080 {lab=vss}
N 780 1050 780 1030 {lab=rc_18}
N 780 1110 780 1130 {lab=rc_19}
N 800 1080 820 1080 {lab=vss}
N 880 1050 880 1030 {lab=rc_19}
N 880 1110 880 1130 {lab=rc_20}
N 900 1080 920 1080 {lab=vss}
N 980 1050 980 1030 {lab=rc_20}
N 980 1110 980 1130 {lab=rc_21}
N 1000 1080 1020 1080 {lab=vss}
N 1080 1050 1080 1030 {lab=rc_21}
N 1080 1110 1080 1130 {lab=rc_22}
N 1100 1080 1120 1080 {lab=vss}
N 1180 1050 1180 1030 {lab=rc_22}
N 1180 1110 1180 1130 {lab=rc_23}
N 1200 1080 1220 1080 {lab=vss}
N 1280 1050 1280 1030 {lab=rc_23}
N 1280 1110 1280 1130 {lab=rc_24}
N 1300 1080 1320 1080 {lab=vss}
N 180 1210 180 1190 {lab=rc_24}
N 180 1270 180 1290 {lab=rc_25}
N 200 1240 220 1240 {lab=vss}
N 280 1210 280 1190 {lab=rc_25}
N 280 1270 280 1290 {lab=rc_26}
N 300 1240 320 1240 {lab=vss}
N 380 1210 380 1190 {lab=rc_26}
N 380 1270 380 1290 {lab=rc_27}
N 400 1240 420 1240 {lab=vss}
N 480 1210 480 1190 {lab=rc_27}
N 480 1270 480 1290 {lab=rc_28}
N 500 1240 520 1240 {lab=vss}
N 580 1210 580 1190 {lab=rc_28}
N 580 1270 580 1290 {lab=rc_29}
N 600 1240 620 1240 {lab=vss}
N 680 1210 680 1190 {lab=rc_29}
N 680 1270 680 1290 {lab=rc_30}
N 700 1240 720 1240 {lab=vss}
N 780 1210 780 1190 {lab=rc_30}
N 780 1270 780 1290 {lab=rc_31}
N 800 1240 820 1240 {lab=vss}
N 880 1210 880 1190 {lab=rc_31}
N 880 1270 880 1290 {lab=rc_32}
N 900 1240 920 1240 {lab=vss}
N 980 1210 980 1190 {lab=rc_32}
N 980 1270 980 1290 {lab=rc_33}
N 1000 1240 1020 1240 {lab=vss}
N 1080 1210 1080 1190 {lab=rc_33}
N 1080 1270 1080 1290 {lab=rc_34}
N 1100 1240 1120 1240 {lab=vss}
N 1180 1210 1180 1190 {lab=rc_34}
N 1180 1270 1180 1290 {lab=rc_35}
N 1200 1240 1220 1240 {lab=vss}
N 1280 1210 1280 1190 {lab=rc_35}
N 1280 1270 1280 1290 {lab=rc_36}
N 1300 1240 1320 1240 {lab=vss}
N 180 1370 180 1350 {lab=rc_36}
N 180 1430 180 1450 {lab=rc_37}
N 200 1400 220 1400 {lab=vss}
N 280 1370 280 1350 {lab=rc_37}
N 280 1430 280 1450 {lab=rc_38}
N 300 1400 320 1400 {lab=vss}
N 380 1370 380 1350 {lab=rc_38}
N 380 1430 380 1450 {lab=rc_39}
N 400 1400 420 1400 {lab=vss}
N 480 1370 480 1350 {lab=rc_39}
N 480 1430 480 1450 {lab=rc_40}
N 500 1400 520 1400 {lab=vss}
N 580 1370 580 1350 {lab=rc_40}
N 580 1430 580 1450 {lab=rc_41}
N 600 1400 620 1400 {lab=vss}
N 680 1370 680 1350 {lab=rc_41}
N 680 1430 680 1450 {lab=rc_42}
N 700 1400 720 1400 {lab=vss}
N 780 1370 780 1350 {lab=rc_42}
N 780 1430 780 1450 {lab=rc_43}
N 800 1400 820 1400 {lab=vss}
N 880 1370 880 1350 {lab=rc_43}
N 880 1430 880 1450 {lab=rc_44}
N 900 1400 920 1400 {lab=vss}
N 980 1370 980 1350 {lab=rc_44}
N 980 1430 980 1450 {lab=rc_45}
N 1000 1400 1020 1400 {lab=vss}
N 1080 1370 1080 1350 {lab=rc_45}
N 1080 1430 1080 1450 {lab=rc_46}
N 1100 1400 1120 1400 {lab=vss}
N 1180 1370 1180 1350 {lab=rc_46}
N 1180 1430 1180 1450 {lab=rc_47}
N 1200 1400 1220 1400 {lab=vss}
N 1280 1370 1280 1350 {lab=rc_47}
N 1280 1430 1280 1450 {lab=rc_48}
N 1300 1400 1320 1400 {lab=vss}
N 180 1530 180 1510 {lab=rc_48}
N 180 1590 180 1610 {lab=rc_49}
N 200 1560 220 1560 {lab=vss}
N 280 1530 280 1510 {lab=rc_49}
N 280 1590 280 1610 {lab=rc_50}
N 300 1560 320 1560 {lab=vss}
N 380 1530 380 1510 {lab=rc_50}
N 380 1590 380 1610 {lab=rc_51}
N 400 1560 420 1560 {lab=vss}
N 480 1530 480 1510 {lab=rc_51}
N 480 1590 480 1610 {lab=rc_52}
N 500 1560 520 1560 {lab=vss}
N 580 1530 580 1510 {lab=rc_52}
N 580 1590 580 1610 {lab=rc_53}
N 600 1560 620 1560 {lab=vss}
N 680 1530 680 1510 {lab=rc_53}
N 680 1590 680 1610 {lab=rc_54}
N 700 1560 720 1560 {lab=vss}
N 780 1530 780 1510 {lab=rc_54}
N 780 1590 780 1610 {lab=rc_55}
N 800 1560 820 1560 {lab=vss}
N 880 1530 880 1510 {lab=rc_55}
N 880 1590 880 1610 {lab=rc_56}
N 900 1560 920 1560 {lab=vss}
N 980 1530 980 1510 {lab=rc_56}
N 980 1590 980 1610 {lab=rc_57}
N 1000 1560 1020 1560 {lab=vss}
N 1080 1530 1080 1510 {lab=rc_57}
N 1080 1590 1080 1610 {lab=rc_58}
N 1100 1560 1120 1560 {lab=vss}
N 1180 1530 1180 1510 {lab=rc_58}
N 1180 1590 1180 1610 {lab=vss}
N 1200 1560 1220 1560 {lab=vss}
N 20 1990 20 1970 {lab=t}
N -20 2020 -40 2020 {lab=t}
N 20 2050 20 2070 {lab=t}
N 20 2020 40 2020 {lab=t}
N 200 1990 200 1970 {lab=vss}
N 160 2020 140 2020 {lab=vss}
N 200 2050 200 2070 {lab=vss}
N 200 2020 220 2020 {lab=vss}
N 380 1990 380 1970 {lab=vdd}
N 340 2020 320 2020 {lab=vdd}
N 380 2050 380 2070 {lab=vdd}
N 380 2020 400 2020 {lab=vdd}
N 540 1990 540 1970 {lab=vss}
N 540 2050 540 2070 {lab=vss}
N 560 2020 580 2020 {lab=vss}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=pg}
C {iopin.sym} -200 90 0 0 {name=p4 lab=pc}
C {iopin.sym} -200 120 0 0 {name=p5 lab=nc}
C {iopin.sym} -200 150 0 0 {name=p6 lab=ng}
C {iopin.sym} -200 180 0 0 {name=p7 lab=cp}
C {iopin.sym} -200 210 0 0 {name=p8 lab=e}
C {iopin.sym} -200 240 0 0 {name=p9 lab=rc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=mpe L=8 W=2 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=e}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pnp_05v5.sym} 180 0 0 0 {name=q1 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -50 1 0 {name=l5 sig_type=std_logic lab=e}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 50 3 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 460 0 0 {name=mat L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 1 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 460 0 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 510 3 0 {name=l10 sig_type=std_logic lab=t}
C {lab_pin.sym} 40 460 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 460 0 0 {name=ma1 L=4 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 410 1 0 {name=l12 sig_type=std_logic lab=t}
C {lab_pin.sym} 140 460 0 0 {name=l13 sig_type=std_logic lab=e}
C {lab_pin.sym} 200 510 3 0 {name=l14 sig_type=std_logic lab=f1}
C {lab_pin.sym} 220 460 2 0 {name=l15 sig_type=std_logic lab=t}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 460 0 0 {name=ma2 L=4 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 410 1 0 {name=l16 sig_type=std_logic lab=t}
C {lab_pin.sym} 320 460 0 0 {name=l17 sig_type=std_logic lab=rc}
C {lab_pin.sym} 380 510 3 0 {name=l18 sig_type=std_logic lab=f2}
C {lab_pin.sym} 400 460 2 0 {name=l19 sig_type=std_logic lab=t}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 460 0 0 {name=mf1 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 410 1 0 {name=l20 sig_type=std_logic lab=f1}
C {lab_pin.sym} 500 460 0 0 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 560 510 3 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 460 2 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 460 0 0 {name=mf2 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 410 1 0 {name=l24 sig_type=std_logic lab=f2}
C {lab_pin.sym} 680 460 0 0 {name=l25 sig_type=std_logic lab=ng}
C {lab_pin.sym} 740 510 3 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 460 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 460 0 0 {name=mfc1 L=1 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 410 1 0 {name=l28 sig_type=std_logic lab=o1}
C {lab_pin.sym} 860 460 0 0 {name=l29 sig_type=std_logic lab=nc}
C {lab_pin.sym} 920 510 3 0 {name=l30 sig_type=std_logic lab=f1}
C {lab_pin.sym} 940 460 2 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 460 0 0 {name=mfc2 L=1 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 410 1 0 {name=l32 sig_type=std_logic lab=fg}
C {lab_pin.sym} 1040 460 0 0 {name=l33 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1100 510 3 0 {name=l34 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1120 460 2 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 460 0 0 {name=ml1 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 410 1 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 460 0 0 {name=l37 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1280 510 3 0 {name=l38 sig_type=std_logic lab=ld1}
C {lab_pin.sym} 1300 460 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 460 0 0 {name=ml2 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 410 1 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 460 0 0 {name=l41 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1460 510 3 0 {name=l42 sig_type=std_logic lab=ld2}
C {lab_pin.sym} 1480 460 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 460 0 0 {name=mlc1 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 410 1 0 {name=l44 sig_type=std_logic lab=ld1}
C {lab_pin.sym} 1580 460 0 0 {name=l45 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1640 510 3 0 {name=l46 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1660 460 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 460 0 0 {name=mlc2 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 410 1 0 {name=l48 sig_type=std_logic lab=ld2}
C {lab_pin.sym} 1760 460 0 0 {name=l49 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1820 510 3 0 {name=l50 sig_type=std_logic lab=fg}
C {lab_pin.sym} 1840 460 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 920 0 0 {name=mnf L=1 W=4 nf=1 mult=16 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 1 0 {name=l52 sig_type=std_logic lab=cp}
C {lab_pin.sym} -40 920 0 0 {name=l53 sig_type=std_logic lab=fg}
C {lab_pin.sym} 20 970 3 0 {name=l54 sig_type=std_logic lab=rc}
C {lab_pin.sym} 40 920 2 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 920 2 0 {name=rc1 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 180 870 1 0 {name=l56 sig_type=std_logic lab=rc}
C {lab_pin.sym} 180 970 3 0 {name=l57 sig_type=std_logic lab=rc_1}
C {lab_pin.sym} 220 920 2 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 280 920 2 0 {name=rc2 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 280 870 1 0 {name=l59 sig_type=std_logic lab=rc_1}
C {lab_pin.sym} 280 970 3 0 {name=l60 sig_type=std_logic lab=rc_2}
C {lab_pin.sym} 320 920 2 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 920 2 0 {name=rc3 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 380 870 1 0 {name=l62 sig_type=std_logic lab=rc_2}
C {lab_pin.sym} 380 970 3 0 {name=l63 sig_type=std_logic lab=rc_3}
C {lab_pin.sym} 420 920 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 920 2 0 {name=rc4 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 480 870 1 0 {name=l65 sig_type=std_logic lab=rc_3}
C {lab_pin.sym} 480 970 3 0 {name=l66 sig_type=std_logic lab=rc_4}
C {lab_pin.sym} 520 920 2 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 920 2 0 {name=rc5 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 580 870 1 0 {name=l68 sig_type=std_logic lab=rc_4}
C {lab_pin.sym} 580 970 3 0 {name=l69 sig_type=std_logic lab=rc_5}
C {lab_pin.sym} 620 920 2 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 920 2 0 {name=rc6 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 680 870 1 0 {name=l71 sig_type=std_logic lab=rc_5}
C {lab_pin.sym} 680 970 3 0 {name=l72 sig_type=std_logic lab=rc_6}
C {lab_pin.sym} 720 920 2 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 920 2 0 {name=rc7 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 780 870 1 0 {name=l74 sig_type=std_logic lab=rc_6}
C {lab_pin.sym} 780 970 3 0 {name=l75 sig_type=std_logic lab=rc_7}
C {lab_pin.sym} 820 920 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 920 2 0 {name=rc8 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 880 870 1 0 {name=l77 sig_type=std_logic lab=rc_7}
C {lab_pin.sym} 880 970 3 0 {name=l78 sig_type=std_logic lab=rc_8}
C {lab_pin.sym} 920 920 2 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 920 2 0 {name=rc9 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 980 870 1 0 {name=l80 sig_type=std_logic lab=rc_8}
C {lab_pin.sym} 980 970 3 0 {name=l81 sig_type=std_logic lab=rc_9}
C {lab_pin.sym} 1020 920 2 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 920 2 0 {name=rc10 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1080 870 1 0 {name=l83 sig_type=std_logic lab=rc_9}
C {lab_pin.sym} 1080 970 3 0 {name=l84 sig_type=std_logic lab=rc_10}
C {lab_pin.sym} 1120 920 2 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1180 920 2 0 {name=rc11 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1180 870 1 0 {name=l86 sig_type=std_logic lab=rc_10}
C {lab_pin.sym} 1180 970 3 0 {name=l87 sig_type=std_logic lab=rc_11}
C {lab_pin.sym} 1220 920 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 920 2 0 {name=rc12 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 870 1 0 {name=l89 sig_type=std_logic lab=rc_11}
C {lab_pin.sym} 1280 970 3 0 {name=l90 sig_type=std_logic lab=rc_12}
C {lab_pin.sym} 1320 920 2 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 1080 2 0 {name=rc13 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 180 1030 1 0 {name=l92 sig_type=std_logic lab=rc_12}
C {lab_pin.sym} 180 1130 3 0 {name=l93 sig_type=std_logic lab=rc_13}
C {lab_pin.sym} 220 1080 2 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 280 1080 2 0 {name=rc14 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 280 1030 1 0 {name=l95 sig_type=std_logic lab=rc_13}
C {lab_pin.sym} 280 1130 3 0 {name=l96 sig_type=std_logic lab=rc_14}
C {lab_pin.sym} 320 1080 2 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1080 2 0 {name=rc15 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 380 1030 1 0 {name=l98 sig_type=std_logic lab=rc_14}
C {lab_pin.sym} 380 1130 3 0 {name=l99 sig_type=std_logic lab=rc_15}
C {lab_pin.sym} 420 1080 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1080 2 0 {name=rc16 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 480 1030 1 0 {name=l101 sig_type=std_logic lab=rc_15}
C {lab_pin.sym} 480 1130 3 0 {name=l102 sig_type=std_logic lab=rc_16}
C {lab_pin.sym} 520 1080 2 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1080 2 0 {name=rc17 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 580 1030 1 0 {name=l104 sig_type=std_logic lab=rc_16}
C {lab_pin.sym} 580 1130 3 0 {name=l105 sig_type=std_logic lab=rc_17}
C {lab_pin.sym} 620 1080 2 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1080 2 0 {name=rc18 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 680 1030 1 0 {name=l107 sig_type=std_logic lab=rc_17}
C {lab_pin.sym} 680 1130 3 0 {name=l108 sig_type=std_logic lab=rc_18}
C {lab_pin.sym} 720 1080 2 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1080 2 0 {name=rc19 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 780 1030 1 0 {name=l110 sig_type=std_logic lab=rc_18}
C {lab_pin.sym} 780 1130 3 0 {name=l111 sig_type=std_logic lab=rc_19}
C {lab_pin.sym} 820 1080 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1080 2 0 {name=rc20 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 880 1030 1 0 {name=l113 sig_type=std_logic lab=rc_19}
C {lab_pin.sym} 880 1130 3 0 {name=l114 sig_type=std_logic lab=rc_20}
C {lab_pin.sym} 920 1080 2 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1080 2 0 {name=rc21 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 980 1030 1 0 {name=l116 sig_type=std_logic lab=rc_20}
C {lab_pin.sym} 980 1130 3 0 {name=l117 sig_type=std_logic lab=rc_21}
C {lab_pin.sym} 1020 1080 2 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 1080 2 0 {name=rc22 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1080 1030 1 0 {name=l119 sig_type=std_logic lab=rc_21}
C {lab_pin.sym} 1080 1130 3 0 {name=l120 sig_type=std_logic lab=rc_22}
C {lab_pin.sym} 1120 1080 2 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1180 1080 2 0 {name=rc23 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1180 1030 1 0 {name=l122 sig_type=std_logic lab=rc_22}
C {lab_pin.sym} 1180 1130 3 0 {name=l123 sig_type=std_logic lab=rc_23}
C {lab_pin.sym} 1220 1080 2 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 1080 2 0 {name=rc24 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 1030 1 0 {name=l125 sig_type=std_logic lab=rc_23}
C {lab_pin.sym} 1280 1130 3 0 {name=l126 sig_type=std_logic lab=rc_24}
C {lab_pin.sym} 1320 1080 2 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 1240 2 0 {name=rc25 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 180 1190 1 0 {name=l128 sig_type=std_logic lab=rc_24}
C {lab_pin.sym} 180 1290 3 0 {name=l129 sig_type=std_logic lab=rc_25}
C {lab_pin.sym} 220 1240 2 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 280 1240 2 0 {name=rc26 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 280 1190 1 0 {name=l131 sig_type=std_logic lab=rc_25}
C {lab_pin.sym} 280 1290 3 0 {name=l132 sig_type=std_logic lab=rc_26}
C {lab_pin.sym} 320 1240 2 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1240 2 0 {name=rc27 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 380 1190 1 0 {name=l134 sig_type=std_logic lab=rc_26}
C {lab_pin.sym} 380 1290 3 0 {name=l135 sig_type=std_logic lab=rc_27}
C {lab_pin.sym} 420 1240 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1240 2 0 {name=rc28 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 480 1190 1 0 {name=l137 sig_type=std_logic lab=rc_27}
C {lab_pin.sym} 480 1290 3 0 {name=l138 sig_type=std_logic lab=rc_28}
C {lab_pin.sym} 520 1240 2 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1240 2 0 {name=rc29 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 580 1190 1 0 {name=l140 sig_type=std_logic lab=rc_28}
C {lab_pin.sym} 580 1290 3 0 {name=l141 sig_type=std_logic lab=rc_29}
C {lab_pin.sym} 620 1240 2 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1240 2 0 {name=rc30 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 680 1190 1 0 {name=l143 sig_type=std_logic lab=rc_29}
C {lab_pin.sym} 680 1290 3 0 {name=l144 sig_type=std_logic lab=rc_30}
C {lab_pin.sym} 720 1240 2 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1240 2 0 {name=rc31 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 780 1190 1 0 {name=l146 sig_type=std_logic lab=rc_30}
C {lab_pin.sym} 780 1290 3 0 {name=l147 sig_type=std_logic lab=rc_31}
C {lab_pin.sym} 820 1240 2 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1240 2 0 {name=rc32 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 880 1190 1 0 {name=l149 sig_type=std_logic lab=rc_31}
C {lab_pin.sym} 880 1290 3 0 {name=l150 sig_type=std_logic lab=rc_32}
C {lab_pin.sym} 920 1240 2 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1240 2 0 {name=rc33 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 980 1190 1 0 {name=l152 sig_type=std_logic lab=rc_32}
C {lab_pin.sym} 980 1290 3 0 {name=l153 sig_type=std_logic lab=rc_33}
C {lab_pin.sym} 1020 1240 2 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 1240 2 0 {name=rc34 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1080 1190 1 0 {name=l155 sig_type=std_logic lab=rc_33}
C {lab_pin.sym} 1080 1290 3 0 {name=l156 sig_type=std_logic lab=rc_34}
C {lab_pin.sym} 1120 1240 2 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1180 1240 2 0 {name=rc35 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1180 1190 1 0 {name=l158 sig_type=std_logic lab=rc_34}
C {lab_pin.sym} 1180 1290 3 0 {name=l159 sig_type=std_logic lab=rc_35}
C {lab_pin.sym} 1220 1240 2 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 1240 2 0 {name=rc36 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 1190 1 0 {name=l161 sig_type=std_logic lab=rc_35}
C {lab_pin.sym} 1280 1290 3 0 {name=l162 sig_type=std_logic lab=rc_36}
C {lab_pin.sym} 1320 1240 2 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 1400 2 0 {name=rc37 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 180 1350 1 0 {name=l164 sig_type=std_logic lab=rc_36}
C {lab_pin.sym} 180 1450 3 0 {name=l165 sig_type=std_logic lab=rc_37}
C {lab_pin.sym} 220 1400 2 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 280 1400 2 0 {name=rc38 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 280 1350 1 0 {name=l167 sig_type=std_logic lab=rc_37}
C {lab_pin.sym} 280 1450 3 0 {name=l168 sig_type=std_logic lab=rc_38}
C {lab_pin.sym} 320 1400 2 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1400 2 0 {name=rc39 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 380 1350 1 0 {name=l170 sig_type=std_logic lab=rc_38}
C {lab_pin.sym} 380 1450 3 0 {name=l171 sig_type=std_logic lab=rc_39}
C {lab_pin.sym} 420 1400 2 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1400 2 0 {name=rc40 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 480 1350 1 0 {name=l173 sig_type=std_logic lab=rc_39}
C {lab_pin.sym} 480 1450 3 0 {name=l174 sig_type=std_logic lab=rc_40}
C {lab_pin.sym} 520 1400 2 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1400 2 0 {name=rc41 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 580 1350 1 0 {name=l176 sig_type=std_logic lab=rc_40}
C {lab_pin.sym} 580 1450 3 0 {name=l177 sig_type=std_logic lab=rc_41}
C {lab_pin.sym} 620 1400 2 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1400 2 0 {name=rc42 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 680 1350 1 0 {name=l179 sig_type=std_logic lab=rc_41}
C {lab_pin.sym} 680 1450 3 0 {name=l180 sig_type=std_logic lab=rc_42}
C {lab_pin.sym} 720 1400 2 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1400 2 0 {name=rc43 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 780 1350 1 0 {name=l182 sig_type=std_logic lab=rc_42}
C {lab_pin.sym} 780 1450 3 0 {name=l183 sig_type=std_logic lab=rc_43}
C {lab_pin.sym} 820 1400 2 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1400 2 0 {name=rc44 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 880 1350 1 0 {name=l185 sig_type=std_logic lab=rc_43}
C {lab_pin.sym} 880 1450 3 0 {name=l186 sig_type=std_logic lab=rc_44}
C {lab_pin.sym} 920 1400 2 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1400 2 0 {name=rc45 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 980 1350 1 0 {name=l188 sig_type=std_logic lab=rc_44}
C {lab_pin.sym} 980 1450 3 0 {name=l189 sig_type=std_logic lab=rc_45}
C {lab_pin.sym} 1020 1400 2 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 1400 2 0 {name=rc46 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1080 1350 1 0 {name=l191 sig_type=std_logic lab=rc_45}
C {lab_pin.sym} 1080 1450 3 0 {name=l192 sig_type=std_logic lab=rc_46}
C {lab_pin.sym} 1120 1400 2 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1180 1400 2 0 {name=rc47 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1180 1350 1 0 {name=l194 sig_type=std_logic lab=rc_46}
C {lab_pin.sym} 1180 1450 3 0 {name=l195 sig_type=std_logic lab=rc_47}
C {lab_pin.sym} 1220 1400 2 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 1400 2 0 {name=rc48 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 1350 1 0 {name=l197 sig_type=std_logic lab=rc_47}
C {lab_pin.sym} 1280 1450 3 0 {name=l198 sig_type=std_logic lab=rc_48}
C {lab_pin.sym} 1320 1400 2 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 1560 2 0 {name=rc49 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 180 1510 1 0 {name=l200 sig_type=std_logic lab=rc_48}
C {lab_pin.sym} 180 1610 3 0 {name=l201 sig_type=std_logic lab=rc_49}
C {lab_pin.sym} 220 1560 2 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 280 1560 2 0 {name=rc50 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 280 1510 1 0 {name=l203 sig_type=std_logic lab=rc_49}
C {lab_pin.sym} 280 1610 3 0 {name=l204 sig_type=std_logic lab=rc_50}
C {lab_pin.sym} 320 1560 2 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1560 2 0 {name=rc51 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 380 1510 1 0 {name=l206 sig_type=std_logic lab=rc_50}
C {lab_pin.sym} 380 1610 3 0 {name=l207 sig_type=std_logic lab=rc_51}
C {lab_pin.sym} 420 1560 2 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1560 2 0 {name=rc52 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 480 1510 1 0 {name=l209 sig_type=std_logic lab=rc_51}
C {lab_pin.sym} 480 1610 3 0 {name=l210 sig_type=std_logic lab=rc_52}
C {lab_pin.sym} 520 1560 2 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1560 2 0 {name=rc53 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 580 1510 1 0 {name=l212 sig_type=std_logic lab=rc_52}
C {lab_pin.sym} 580 1610 3 0 {name=l213 sig_type=std_logic lab=rc_53}
C {lab_pin.sym} 620 1560 2 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1560 2 0 {name=rc54 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 680 1510 1 0 {name=l215 sig_type=std_logic lab=rc_53}
C {lab_pin.sym} 680 1610 3 0 {name=l216 sig_type=std_logic lab=rc_54}
C {lab_pin.sym} 720 1560 2 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1560 2 0 {name=rc55 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 780 1510 1 0 {name=l218 sig_type=std_logic lab=rc_54}
C {lab_pin.sym} 780 1610 3 0 {name=l219 sig_type=std_logic lab=rc_55}
C {lab_pin.sym} 820 1560 2 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1560 2 0 {name=rc56 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 880 1510 1 0 {name=l221 sig_type=std_logic lab=rc_55}
C {lab_pin.sym} 880 1610 3 0 {name=l222 sig_type=std_logic lab=rc_56}
C {lab_pin.sym} 920 1560 2 0 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1560 2 0 {name=rc57 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 980 1510 1 0 {name=l224 sig_type=std_logic lab=rc_56}
C {lab_pin.sym} 980 1610 3 0 {name=l225 sig_type=std_logic lab=rc_57}
C {lab_pin.sym} 1020 1560 2 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 1560 2 0 {name=rc58 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1080 1510 1 0 {name=l227 sig_type=std_logic lab=rc_57}
C {lab_pin.sym} 1080 1610 3 0 {name=l228 sig_type=std_logic lab=rc_58}
C {lab_pin.sym} 1120 1560 2 0 {name=l229 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1180 1560 2 0 {name=rc59 L=19.67 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1180 1510 1 0 {name=l230 sig_type=std_logic lab=rc_58}
C {lab_pin.sym} 1180 1610 3 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1560 2 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2020 0 0 {name=dma L=4 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1970 1 0 {name=l233 sig_type=std_logic lab=t}
C {lab_pin.sym} -40 2020 0 0 {name=l234 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 2070 3 0 {name=l235 sig_type=std_logic lab=t}
C {lab_pin.sym} 40 2020 2 0 {name=l236 sig_type=std_logic lab=t}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 2020 0 0 {name=dmf L=4 W=2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 1970 1 0 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 2020 0 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 2070 3 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2020 2 0 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 2020 0 0 {name=dml L=2 W=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1970 1 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2020 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2070 3 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2020 2 0 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 540 2020 2 0 {name=drc L=19.67 model=res_xhigh_po_0p35 mult=2 spiceprefix=X}
C {lab_pin.sym} 540 1970 1 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2070 3 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2020 2 0 {name=l247 sig_type=std_logic lab=vss}
