v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core of the bias reference} 0 -460 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the specification or the sizing equations, and the topology in pacebias/netlist.py, rather than this file.} 0 -400 0 0 0.3 0.3 {}
T {PTAT core} -40 -110 0 0 0.4 0.4 {}
T {CTAT loop} 310 -110 0 0 0.4 0.4 {}
T {Summing stage} 660 -110 0 0 0.4 0.4 {}
T {MD and the output copy} 1010 -110 0 0 0.4 0.4 {}
N 0 -60 -20 -60 {lab=vdd}
N 0 -40 -20 -40 {lab=vss}
N 0 -20 -20 -20 {lab=pg}
N 0 0 -20 0 {lab=pc}
N 0 20 -20 20 {lab=nc}
N 0 40 -20 40 {lab=ng}
N 0 60 -20 60 {lab=rb}
N 350 -80 330 -80 {lab=vdd}
N 350 -60 330 -60 {lab=vss}
N 350 -40 330 -40 {lab=pg}
N 350 -20 330 -20 {lab=pc}
N 350 0 330 0 {lab=nc}
N 350 20 330 20 {lab=ng}
N 350 40 330 40 {lab=cp}
N 350 60 330 60 {lab=e}
N 350 80 330 80 {lab=rc}
N 700 -50 680 -50 {lab=vdd}
N 700 -30 680 -30 {lab=vss}
N 700 -10 680 -10 {lab=pg}
N 700 10 680 10 {lab=pc}
N 700 30 680 30 {lab=cp}
N 700 50 680 50 {lab=sum}
N 1070 -30 1070 -50 {lab=dd}
N 1030 0 1010 0 {lab=sum}
N 1070 30 1070 50 {lab=md_1}
N 1070 0 1090 0 {lab=vss}
N 1070 130 1070 110 {lab=md_1}
N 1030 160 1010 160 {lab=sum}
N 1070 190 1070 210 {lab=vss}
N 1070 160 1090 160 {lab=vss}
N 1250 -30 1250 -50 {lab=sum}
N 1210 0 1190 0 {lab=pc}
N 1250 30 1250 50 {lab=dd}
N 1250 0 1270 0 {lab=vss}
N 1430 -30 1430 -50 {lab=do}
N 1390 0 1370 0 {lab=sum}
N 1430 30 1430 50 {lab=mo_1}
N 1430 0 1450 0 {lab=vss}
N 1430 130 1430 110 {lab=mo_1}
N 1390 160 1370 160 {lab=sum}
N 1430 190 1430 210 {lab=vss}
N 1430 160 1450 160 {lab=vss}
N 1610 -30 1610 -50 {lab=out}
N 1570 0 1550 0 {lab=pc}
N 1610 30 1610 50 {lab=do}
N 1610 0 1630 0 {lab=vss}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=out}
C {ptat_core.sym} 80 0 0 0 {name=xptat}
C {lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -20 0 0 {name=l3 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=pc}
C {lab_pin.sym} -20 20 0 0 {name=l5 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 40 0 0 {name=l6 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 60 0 0 {name=l7 sig_type=std_logic lab=rb}
C {ctat_loop.sym} 430 0 0 0 {name=xctat}
C {lab_pin.sym} 330 -80 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 -60 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 -40 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 330 -20 0 0 {name=l11 sig_type=std_logic lab=pc}
C {lab_pin.sym} 330 0 0 0 {name=l12 sig_type=std_logic lab=nc}
C {lab_pin.sym} 330 20 0 0 {name=l13 sig_type=std_logic lab=ng}
C {lab_pin.sym} 330 40 0 0 {name=l14 sig_type=std_logic lab=cp}
C {lab_pin.sym} 330 60 0 0 {name=l15 sig_type=std_logic lab=e}
C {lab_pin.sym} 330 80 0 0 {name=l16 sig_type=std_logic lab=rc}
C {summing_stage.sym} 780 0 0 0 {name=xsum}
C {lab_pin.sym} 680 -50 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -10 0 0 {name=l19 sig_type=std_logic lab=pg}
C {lab_pin.sym} 680 10 0 0 {name=l20 sig_type=std_logic lab=pc}
C {lab_pin.sym} 680 30 0 0 {name=l21 sig_type=std_logic lab=cp}
C {lab_pin.sym} 680 50 0 0 {name=l22 sig_type=std_logic lab=sum}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 0 0 0 {name=md1 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1070 -50 1 0 {name=l23 sig_type=std_logic lab=dd}
C {lab_pin.sym} 1010 0 0 0 {name=l24 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1070 50 3 0 {name=l25 sig_type=std_logic lab=md_1}
C {lab_pin.sym} 1090 0 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 160 0 0 {name=md2 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1070 110 1 0 {name=l27 sig_type=std_logic lab=md_1}
C {lab_pin.sym} 1010 160 0 0 {name=l28 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1070 210 3 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1090 160 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1230 0 0 0 {name=mdc L=2 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1250 -50 1 0 {name=l31 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1190 0 0 0 {name=l32 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1250 50 3 0 {name=l33 sig_type=std_logic lab=dd}
C {lab_pin.sym} 1270 0 2 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1410 0 0 0 {name=mo1 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1430 -50 1 0 {name=l35 sig_type=std_logic lab=do}
C {lab_pin.sym} 1370 0 0 0 {name=l36 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1430 50 3 0 {name=l37 sig_type=std_logic lab=mo_1}
C {lab_pin.sym} 1450 0 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1410 160 0 0 {name=mo2 L=20 W=1 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1430 110 1 0 {name=l39 sig_type=std_logic lab=mo_1}
C {lab_pin.sym} 1370 160 0 0 {name=l40 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1430 210 3 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 160 2 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1590 0 0 0 {name=moc L=2 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1610 -50 1 0 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 1550 0 0 0 {name=l44 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1610 50 3 0 {name=l45 sig_type=std_logic lab=do}
C {lab_pin.sym} 1630 0 2 0 {name=l46 sig_type=std_logic lab=vss}
