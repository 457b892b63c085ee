* Operating point of the PTAT core: node voltages and the saturation margin of each device
* Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/core_op.spice rather than this file.

* Supply and cell
vvdd vdd 0 {vdd}
xdut vdd 0 pg pc nc ng rb ptat_core

* Replicas of the sense device MNS, with its gate on ng and on vss, and of the leaker MPL
* Each drain sits at half the rail on its own source, which reads the current that the device
* of the cell could carry. The sizes are those of MNS and MPL in the sizing.
vsense sense 0 {vdd / 2}
xsense sense ng 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 m=1
vsense_off sense_off 0 {vdd / 2}
xsense_off sense_off 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 m=1
vleak leak 0 {vdd / 2}
xleak leak vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=1

* The loop also rests at zero current, so the operating point starts from the running state.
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
.endc
.end
