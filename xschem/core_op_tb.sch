v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point of the PTAT core: node voltages and the saturation margin of each device} 0 -560 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/core_op.spice rather than this file.} 0 -500 0 0 0.3 0.3 {}
T {Supply and cell} -40 -10 0 0 0.4 0.4 {}
T {Replicas of the sense device MNS, with its gate on ng and on vss, and of the leaker MPL Each drain sits at half the rail on its own source, which reads the current that the device of the cell could carry. The sizes are those of MNS and MPL in the sizing.} -40 390 0 0 0.4 0.4 {}
T {For a simulation in xschem at tt only. signoff runs the plain deck, with the kit's models, the corner's parameters and the cell's netlist of its own.} 2000 -300 0 0 0.3 0.3 {}
N 0 70 0 50 {lab=vdd}
N 0 130 0 150 {lab=0}
N 120 40 100 40 {lab=vdd}
N 120 60 100 60 {lab=0}
N 120 80 100 80 {lab=pg}
N 120 100 100 100 {lab=pc}
N 120 120 100 120 {lab=nc}
N 120 140 100 140 {lab=ng}
N 120 160 100 160 {lab=rb}
N 0 470 0 450 {lab=sense}
N 0 530 0 550 {lab=0}
N 140 470 140 450 {lab=sense}
N 100 500 80 500 {lab=ng}
N 140 530 140 550 {lab=0}
N 140 500 160 500 {lab=0}
N 300 470 300 450 {lab=sense_off}
N 300 530 300 550 {lab=0}
N 440 470 440 450 {lab=sense_off}
N 400 500 380 500 {lab=0}
N 440 530 440 550 {lab=0}
N 440 500 460 500 {lab=0}
N 600 470 600 450 {lab=leak}
N 600 530 600 550 {lab=0}
N 740 470 740 450 {lab=vdd}
N 700 500 680 500 {lab=vdd}
N 740 530 740 550 {lab=leak}
N 740 500 760 500 {lab=vdd}
C {vsource.sym} 0 100 0 0 {name=vvdd value="\{vdd\}"}
C {lab_pin.sym} 0 50 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 150 3 0 {name=l2 sig_type=std_logic lab=0}
C {ptat_core.sym} 200 100 0 0 {name=xdut}
C {lab_pin.sym} 100 40 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 80 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 100 100 0 0 {name=l6 sig_type=std_logic lab=pc}
C {lab_pin.sym} 100 120 0 0 {name=l7 sig_type=std_logic lab=nc}
C {lab_pin.sym} 100 140 0 0 {name=l8 sig_type=std_logic lab=ng}
C {lab_pin.sym} 100 160 0 0 {name=l9 sig_type=std_logic lab=rb}
C {vsource.sym} 0 500 0 0 {name=vsense value="\{vdd / 2\}"}
C {lab_pin.sym} 0 450 1 0 {name=l10 sig_type=std_logic lab=sense}
C {lab_pin.sym} 0 550 3 0 {name=l11 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 500 0 0 {name=sense L=8 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 450 1 0 {name=l12 sig_type=std_logic lab=sense}
C {lab_pin.sym} 80 500 0 0 {name=l13 sig_type=std_logic lab=ng}
C {lab_pin.sym} 140 550 3 0 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} 160 500 2 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} 300 500 0 0 {name=vsense_off value="\{vdd / 2\}"}
C {lab_pin.sym} 300 450 1 0 {name=l16 sig_type=std_logic lab=sense_off}
C {lab_pin.sym} 300 550 3 0 {name=l17 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 500 0 0 {name=sense_off L=8 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 450 1 0 {name=l18 sig_type=std_logic lab=sense_off}
C {lab_pin.sym} 380 500 0 0 {name=l19 sig_type=std_logic lab=0}
C {lab_pin.sym} 440 550 3 0 {name=l20 sig_type=std_logic lab=0}
C {lab_pin.sym} 460 500 2 0 {name=l21 sig_type=std_logic lab=0}
C {vsource.sym} 600 500 0 0 {name=vleak value="\{vdd / 2\}"}
C {lab_pin.sym} 600 450 1 0 {name=l22 sig_type=std_logic lab=leak}
C {lab_pin.sym} 600 550 3 0 {name=l23 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 500 0 0 {name=leak L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 450 1 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 500 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 550 3 0 {name=l26 sig_type=std_logic lab=leak}
C {lab_pin.sym} 760 500 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {code_shown.sym} 0 900 0 0 {name=DECK only_toplevel=true value="* The loop also rests at zero current, so the operating point starts from the running state.
* Set the PMOS lines too. With ng and nc alone, some extracted netlists of the same circuit settled
* in the false state of review finding R16, with IP at 0.05 nA and rb at 32 kV.
.nodeset v(ng)=0.73 v(nc)=1.03 v(pg)=2.18 v(pc)=1.89
.control
op
let ip_na = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9
print ip_na

* Node voltages
let ng_v = v(ng)
let nc_v = v(nc)
let pg_v = v(pg)
let pc_v = v(pc)
let rb_v = v(rb)
let d1_v = v(xdut.d1)
let d2_v = v(xdut.d2)
let a1_v = v(xdut.a1)
let a2_v = v(xdut.a2)
let su_v = v(xdut.su)
print ng_v nc_v pg_v pc_v rb_v d1_v d2_v a1_v a2_v su_v

* Drain-source voltage above saturation, and source-body voltage, of every device that conducts
let mn1_margin_v = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mn1_vsb_v = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mn2_margin_v = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mn2_vsb_v = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mnc1_margin_v = abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mnc1_vsb_v = abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mnc2_margin_v = abs(@m.xdut.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mnc2_vsb_v = abs(@m.xdut.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mns_margin_v = abs(@m.xdut.xmns.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmns.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mns_vsb_v = abs(@m.xdut.xmns.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mni_margin_v = abs(@m.xdut.xmni.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmni.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mni_vsb_v = abs(@m.xdut.xmni.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mnb1_margin_v = abs(@m.xdut.xbias.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xbias.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mnb1_vsb_v = abs(@m.xdut.xbias.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mnb2_margin_v = abs(@m.xdut.xbias.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xbias.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mnb2_vsb_v = abs(@m.xdut.xbias.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mn31_margin_v = abs(@m.xdut.xbias.xmn31.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xbias.xmn31.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mn31_vsb_v = abs(@m.xdut.xbias.xmn31.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mn32_margin_v = abs(@m.xdut.xbias.xmn32.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xbias.xmn32.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mn32_vsb_v = abs(@m.xdut.xbias.xmn32.msky130_fd_pr__nfet_g5v0d10v5[vbs])
print mn1_margin_v mn1_vsb_v mn2_margin_v mn2_vsb_v mnc1_margin_v mnc1_vsb_v mnc2_margin_v mnc2_vsb_v mns_margin_v mns_vsb_v mni_margin_v mni_vsb_v mnb1_margin_v mnb1_vsb_v mnb2_margin_v mnb2_vsb_v mn31_margin_v mn31_vsb_v mn32_margin_v mn32_vsb_v
let mp1_margin_v = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mp1_vsb_v = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vbs])
let mp2_margin_v = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mp2_vsb_v = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vbs])
let mp3_margin_v = abs(@m.xdut.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mp3_vsb_v = abs(@m.xdut.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vbs])
let mpc1_margin_v = abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mpc1_vsb_v = abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vbs])
let mpc2_margin_v = abs(@m.xdut.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mpc2_vsb_v = abs(@m.xdut.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vbs])
let mpb1_margin_v = abs(@m.xdut.xbias.xmpb1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xbias.xmpb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mpb1_vsb_v = abs(@m.xdut.xbias.xmpb1.msky130_fd_pr__pfet_g5v0d10v5[vbs])
let mpb2_margin_v = abs(@m.xdut.xbias.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xbias.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mpb2_vsb_v = abs(@m.xdut.xbias.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[vbs])
print mp1_margin_v mp1_vsb_v mp2_margin_v mp2_vsb_v mp3_margin_v mp3_vsb_v mpc1_margin_v mpc1_vsb_v mpc2_margin_v mpc2_vsb_v mpb1_margin_v mpb1_vsb_v mpb2_margin_v mpb2_vsb_v

* Currents of the start-up in operation
let mni_leak_pa = abs(@m.xdut.xmni.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e12
let mpl_leak_pa = abs(@m.xdut.xmpl.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e12
let startup_static_na = (mni_leak_pa + mpl_leak_pa) / 1000
print mni_leak_pa mpl_leak_pa startup_static_na

* Sense current against the always-on current, running and in the zero state
let sense_na = abs(i(vsense)) * 1e9
let sense_off_pa = abs(i(vsense_off)) * 1e12
let always_on_pa = abs(i(vleak)) * 1e12
let running_margin = sense_na * 1000 / always_on_pa
let zero_margin = always_on_pa / sense_off_pa
print sense_na sense_off_pa always_on_pa running_margin zero_margin

* Repeat the off-state currents with a junction conductance floor of 1 fS
* ngspice puts 1 pS across every junction by default, which outweighs these currents when cold.
* Skip gmin stepping in this run and let source stepping converge: at ss, -40 C and 3.8 V the gmin
* steps overflow the body expression of an RB segment, which ngspice reports as an error.
option gmin=1e-15 gminsteps=0
op
let sense_off_fs_pa = abs(i(vsense_off)) * 1e12
let always_on_fs_pa = abs(i(vleak)) * 1e12
let zero_margin_fs = always_on_fs_pa / sense_off_fs_pa
print sense_off_fs_pa always_on_fs_pa zero_margin_fs
.endc"}
C {sky130_fd_pr/corner.sym} 2000 -200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 2200 -200 0 0 {name=PARAMETERS only_toplevel=true value=".param vdd=3.2"}
