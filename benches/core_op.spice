* Operating point of the PTAT core: node voltages and the saturation margin of each device

* Supply and cell
vvdd vdd 0 {vdd}
xdut vdd 0 pg pc nc ng ptat_core

* The loop also rests at zero current, so the operating point starts from the running state
.nodeset v(ng)=0.8 v(nc)=1.05

.control
op

* Node voltages
let ng_v = v(ng)
let nc_v = v(nc)
let pg_v = v(pg)
let pc_v = v(pc)
let rb_v = v(xdut.rb)
let d1_v = v(xdut.d1)
let d2_v = v(xdut.d2)
let a1_v = v(xdut.a1)
let a2_v = v(xdut.a2)
let su_v = v(xdut.su)
print ng_v nc_v pg_v pc_v rb_v d1_v d2_v a1_v a2_v su_v

* Drain-source voltage above saturation, and source-body voltage
let mn1_margin_v = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mn1_vsb_v = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mn2_margin_v = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mn2_vsb_v = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mnc1_margin_v = abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mnc1_vsb_v = abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mnc2_margin_v = abs(@m.xdut.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mnc2_vsb_v = abs(@m.xdut.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mnb1_margin_v = abs(@m.xdut.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mnb1_vsb_v = abs(@m.xdut.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mnb2_margin_v = abs(@m.xdut.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mnb2_vsb_v = abs(@m.xdut.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mn31_margin_v = abs(@m.xdut.xmn31.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmn31.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mn31_vsb_v = abs(@m.xdut.xmn31.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mn32_margin_v = abs(@m.xdut.xmn32.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmn32.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mn32_vsb_v = abs(@m.xdut.xmn32.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mns_margin_v = abs(@m.xdut.xmns.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmns.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mns_vsb_v = abs(@m.xdut.xmns.msky130_fd_pr__nfet_g5v0d10v5[vbs])
let mni_margin_v = abs(@m.xdut.xmni.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmni.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mni_vsb_v = abs(@m.xdut.xmni.msky130_fd_pr__nfet_g5v0d10v5[vbs])
print mn1_margin_v mn1_vsb_v mn2_margin_v mn2_vsb_v mnc1_margin_v mnc1_vsb_v mnc2_margin_v mnc2_vsb_v mnb1_margin_v mnb1_vsb_v mnb2_margin_v mnb2_vsb_v mn31_margin_v mn31_vsb_v mn32_margin_v mn32_vsb_v mns_margin_v mns_vsb_v mni_margin_v mni_vsb_v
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
let mpb1_margin_v = abs(@m.xdut.xmpb1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmpb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mpb1_vsb_v = abs(@m.xdut.xmpb1.msky130_fd_pr__pfet_g5v0d10v5[vbs])
let mpb2_margin_v = abs(@m.xdut.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mpb2_vsb_v = abs(@m.xdut.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[vbs])
print mp1_margin_v mp1_vsb_v mp2_margin_v mp2_vsb_v mp3_margin_v mp3_vsb_v mpc1_margin_v mpc1_vsb_v mpc2_margin_v mpc2_vsb_v mpb1_margin_v mpb1_vsb_v mpb2_margin_v mpb2_vsb_v

* Current of the start-up injection device, which must be off
let mni_leak_pa = @m.xdut.xmni.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e12
print mni_leak_pa
.endc
.end
