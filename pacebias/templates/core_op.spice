* Operating point of the PTAT core: node voltages and the saturation margin of each device

* Supply and cell
vvdd vdd 0 {vdd}
<<dut:ptat_core>>

* Replicas of the sense device MNS, with its gate on ng and on vss, and of the leaker MPL
* Each drain sits at half the rail on its own source, which reads the current that the device
* of the cell could carry. The sizes are those of MNS and MPL in the sizing.
vsense sense 0 {vdd / 2}
xsense sense ng 0 0 <<mos:mns>>
vsense_off sense_off 0 {vdd / 2}
xsense_off sense_off 0 0 0 <<mos:mns>>
vleak leak 0 {vdd / 2}
xleak leak vdd vdd vdd <<mos:mpl>>

* The loop also rests at zero current, so the operating point starts from the running state.
* Set the PMOS lines too. With ng and nc alone, some extracted netlists of the same circuit settled
* in the false state of review finding R16, with IP at 0.05 nA and rb at 32 kV.
.nodeset v(ng)=<<node:ng>> v(nc)=<<node:nc>> v(pg)=<<node:pg>> v(pc)=<<node:pc>>

.control
op
let ip_na = abs(<<probe:mn1>>[id]) * 1e9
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
<<margins>>

* Currents of the start-up in operation
let mni_leak_pa = abs(<<probe:mni>>[id]) * 1e12
let mpl_leak_pa = abs(<<probe:mpl>>[id]) * 1e12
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
