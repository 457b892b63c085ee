v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Summing stage} 0 -460 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the specification or the sizing equations, and the topology in pacebias/netlist.py, rather than this file.} 0 -400 0 0 0.3 0.3 {}
T {Follower copy} -40 -110 0 0 0.4 0.4 {}
T {PTAT copy} 590 -110 0 0 0.4 0.4 {}
T {Dummies} 1040 -110 0 0 0.4 0.4 {}
N 20 -30 20 -50 {lab=vdd}
N -20 0 -40 0 {lab=cp}
N 20 30 20 50 {lab=cp}
N 20 0 40 0 {lab=vdd}
N 200 -30 200 -50 {lab=vdd}
N 160 0 140 0 {lab=cp}
N 200 30 200 50 {lab=sc}
N 200 0 220 0 {lab=vdd}
N 380 -30 380 -50 {lab=sc}
N 340 0 320 0 {lab=pc}
N 380 30 380 50 {lab=sum}
N 380 0 400 0 {lab=vdd}
N 650 -30 650 -50 {lab=vdd}
N 610 0 590 0 {lab=pg}
N 650 30 650 50 {lab=sp}
N 650 0 670 0 {lab=vdd}
N 830 -30 830 -50 {lab=sp}
N 790 0 770 0 {lab=pc}
N 830 30 830 50 {lab=sum}
N 830 0 850 0 {lab=vdd}
N 1100 -30 1100 -50 {lab=vdd}
N 1060 0 1040 0 {lab=vdd}
N 1100 30 1100 50 {lab=vdd}
N 1100 0 1120 0 {lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=pg}
C {iopin.sym} -200 90 0 0 {name=p4 lab=pc}
C {iopin.sym} -200 120 0 0 {name=p5 lab=cp}
C {iopin.sym} -200 150 0 0 {name=p6 lab=sum}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=mpf L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=cp}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 0 0 0 {name=mco L=8 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 -50 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=cp}
C {lab_pin.sym} 200 50 3 0 {name=l7 sig_type=std_logic lab=sc}
C {lab_pin.sym} 220 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 0 0 0 {name=mcoc L=1 W=4 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -50 1 0 {name=l9 sig_type=std_logic lab=sc}
C {lab_pin.sym} 320 0 0 0 {name=l10 sig_type=std_logic lab=pc}
C {lab_pin.sym} 380 50 3 0 {name=l11 sig_type=std_logic lab=sum}
C {lab_pin.sym} 400 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 630 0 0 0 {name=mpo L=8 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 650 -50 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 590 0 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 650 50 3 0 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 670 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 810 0 0 0 {name=mpoc L=1 W=4 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 830 -50 1 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 770 0 0 0 {name=l18 sig_type=std_logic lab=pc}
C {lab_pin.sym} 830 50 3 0 {name=l19 sig_type=std_logic lab=sum}
C {lab_pin.sym} 850 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 0 0 0 {name=dms L=8 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 -50 1 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 50 3 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
