v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference} 0 -460 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the specification or the sizing equations, and the topology in pacebias/netlist.py, rather than this file.} 0 -400 0 0 0.3 0.3 {}
T {PTAT core} -40 -110 0 0 0.4 0.4 {}
T {CTAT loop} 310 -110 0 0 0.4 0.4 {}
T {Summing stage} 660 -110 0 0 0.4 0.4 {}
T {Distribution mirror} 1010 -110 0 0 0.4 0.4 {}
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
N 1050 -100 1030 -100 {lab=vss}
N 1050 -80 1030 -80 {lab=pc}
N 1050 -60 1030 -60 {lab=sum}
N 1050 -40 1030 -40 {lab=out1}
N 1050 -20 1030 -20 {lab=out2}
N 1050 0 1030 0 {lab=out3}
N 1050 20 1030 20 {lab=out4}
N 1050 40 1030 40 {lab=out5}
N 1050 60 1030 60 {lab=out6}
N 1050 80 1030 80 {lab=out7}
N 1050 100 1030 100 {lab=out8}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=out1}
C {iopin.sym} -200 90 0 0 {name=p4 lab=out2}
C {iopin.sym} -200 120 0 0 {name=p5 lab=out3}
C {iopin.sym} -200 150 0 0 {name=p6 lab=out4}
C {iopin.sym} -200 180 0 0 {name=p7 lab=out5}
C {iopin.sym} -200 210 0 0 {name=p8 lab=out6}
C {iopin.sym} -200 240 0 0 {name=p9 lab=out7}
C {iopin.sym} -200 270 0 0 {name=p10 lab=out8}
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
C {mirror.sym} 1130 0 0 0 {name=xmirror}
C {lab_pin.sym} 1030 -100 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 -80 0 0 {name=l24 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1030 -60 0 0 {name=l25 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1030 -40 0 0 {name=l26 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1030 -20 0 0 {name=l27 sig_type=std_logic lab=out2}
C {lab_pin.sym} 1030 0 0 0 {name=l28 sig_type=std_logic lab=out3}
C {lab_pin.sym} 1030 20 0 0 {name=l29 sig_type=std_logic lab=out4}
C {lab_pin.sym} 1030 40 0 0 {name=l30 sig_type=std_logic lab=out5}
C {lab_pin.sym} 1030 60 0 0 {name=l31 sig_type=std_logic lab=out6}
C {lab_pin.sym} 1030 80 0 0 {name=l32 sig_type=std_logic lab=out7}
C {lab_pin.sym} 1030 100 0 0 {name=l33 sig_type=std_logic lab=out8}
