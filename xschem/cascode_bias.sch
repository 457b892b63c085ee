v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode bias} 0 -460 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the specification or the sizing equations, and the topology in pacebias/netlist.py, rather than this file.} 0 -400 0 0 0.3 0.3 {}
T {NMOS diode stack and its copy} -40 -110 0 0 0.4 0.4 {}
T {PMOS diode stack} 410 -110 0 0 0.4 0.4 {}
N 20 -30 20 -50 {lab=nc}
N -20 0 -40 0 {lab=nc}
N 20 30 20 50 {lab=mnb_1}
N 20 0 40 0 {lab=vss}
N 20 130 20 110 {lab=mnb_1}
N -20 160 -40 160 {lab=nc}
N 20 190 20 210 {lab=vss}
N 20 160 40 160 {lab=vss}
N 200 -30 200 -50 {lab=pc}
N 160 0 140 0 {lab=nc}
N 200 30 200 50 {lab=mn3_1}
N 200 0 220 0 {lab=vss}
N 200 130 200 110 {lab=mn3_1}
N 160 160 140 160 {lab=nc}
N 200 190 200 210 {lab=vss}
N 200 160 220 160 {lab=vss}
N 470 -30 470 -50 {lab=vdd}
N 430 0 410 0 {lab=pc}
N 470 30 470 50 {lab=mpb_1}
N 470 0 490 0 {lab=vdd}
N 470 130 470 110 {lab=mpb_1}
N 430 160 410 160 {lab=pc}
N 470 190 470 210 {lab=pc}
N 470 160 490 160 {lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=nc}
C {iopin.sym} -200 90 0 0 {name=p4 lab=pc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=mnb1 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=nc}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=mnb_1}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=mnb2 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 110 1 0 {name=l5 sig_type=std_logic lab=mnb_1}
C {lab_pin.sym} -40 160 0 0 {name=l6 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 210 3 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 160 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 0 0 0 {name=mn31 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 -50 1 0 {name=l9 sig_type=std_logic lab=pc}
C {lab_pin.sym} 140 0 0 0 {name=l10 sig_type=std_logic lab=nc}
C {lab_pin.sym} 200 50 3 0 {name=l11 sig_type=std_logic lab=mn3_1}
C {lab_pin.sym} 220 0 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 160 0 0 {name=mn32 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 110 1 0 {name=l13 sig_type=std_logic lab=mn3_1}
C {lab_pin.sym} 140 160 0 0 {name=l14 sig_type=std_logic lab=nc}
C {lab_pin.sym} 200 210 3 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 160 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 0 0 0 {name=mpb2 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 -50 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 410 0 0 0 {name=l18 sig_type=std_logic lab=pc}
C {lab_pin.sym} 470 50 3 0 {name=l19 sig_type=std_logic lab=mpb_1}
C {lab_pin.sym} 490 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 160 0 0 {name=mpb1 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 110 1 0 {name=l21 sig_type=std_logic lab=mpb_1}
C {lab_pin.sym} 410 160 0 0 {name=l22 sig_type=std_logic lab=pc}
C {lab_pin.sym} 470 210 3 0 {name=l23 sig_type=std_logic lab=pc}
C {lab_pin.sym} 490 160 2 0 {name=l24 sig_type=std_logic lab=vdd}
