v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Release bench: IP of the PTAT core after its zero state is released at a steady rail} 0 -560 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/core_release.spice rather than this file.} 0 -500 0 0 0.3 0.3 {}
T {Supply, cell and copy} -40 -10 0 0 0.4 0.4 {}
T {Switches of 1 kohm hold pg at vdd and ng at vss until 1 us} -40 390 0 0 0.4 0.4 {}
T {For a simulation in xschem at tt only. signoff runs the plain deck, with the kit's models, the corner's parameters and the cell's netlist of its own.} 2000 -300 0 0 0.3 0.3 {}
N 0 70 0 50 {lab=vdd}
N 0 130 0 150 {lab=0}
N 120 70 120 50 {lab=vdd}
N 120 130 120 150 {lab=copy}
N 240 40 220 40 {lab=vdd}
N 240 60 220 60 {lab=0}
N 240 80 220 80 {lab=pg}
N 240 100 220 100 {lab=pc}
N 240 120 220 120 {lab=nc}
N 240 140 220 140 {lab=ng}
N 240 160 220 160 {lab=rb}
N 520 70 520 50 {lab=copy}
N 480 100 460 100 {lab=pg}
N 520 130 520 150 {lab=c1}
N 520 100 540 100 {lab=vdd}
N 700 70 700 50 {lab=c1}
N 660 100 640 100 {lab=pc}
N 700 130 700 150 {lab=c2}
N 700 100 720 100 {lab=vdd}
N 860 70 860 50 {lab=c2}
N 860 130 860 150 {lab=0}
N 0 470 0 450 {lab=hold}
N 0 530 0 550 {lab=0}
C {vsource.sym} 0 100 0 0 {name=vvdd value="\{vdd\}"}
C {lab_pin.sym} 0 50 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 150 3 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 120 100 0 0 {name=vcopy value="0"}
C {lab_pin.sym} 120 50 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 150 3 0 {name=l4 sig_type=std_logic lab=copy}
C {ptat_core.sym} 320 100 0 0 {name=xdut}
C {lab_pin.sym} 220 40 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 60 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} 220 80 0 0 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 100 0 0 {name=l8 sig_type=std_logic lab=pc}
C {lab_pin.sym} 220 120 0 0 {name=l9 sig_type=std_logic lab=nc}
C {lab_pin.sym} 220 140 0 0 {name=l10 sig_type=std_logic lab=ng}
C {lab_pin.sym} 220 160 0 0 {name=l11 sig_type=std_logic lab=rb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 100 0 0 {name=copy1 L=8 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 50 1 0 {name=l12 sig_type=std_logic lab=copy}
C {lab_pin.sym} 460 100 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 150 3 0 {name=l14 sig_type=std_logic lab=c1}
C {lab_pin.sym} 540 100 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 100 0 0 {name=copy2 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 50 1 0 {name=l16 sig_type=std_logic lab=c1}
C {lab_pin.sym} 640 100 0 0 {name=l17 sig_type=std_logic lab=pc}
C {lab_pin.sym} 700 150 3 0 {name=l18 sig_type=std_logic lab=c2}
C {lab_pin.sym} 720 100 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {vsource.sym} 860 100 0 0 {name=vload value="1.0"}
C {lab_pin.sym} 860 50 1 0 {name=l20 sig_type=std_logic lab=c2}
C {lab_pin.sym} 860 150 3 0 {name=l21 sig_type=std_logic lab=0}
C {vsource.sym} 0 500 0 0 {name=vhold value="pwl(0 1 1u 1 1.01u 0)"}
C {lab_pin.sym} 0 450 1 0 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 550 3 0 {name=l23 sig_type=std_logic lab=0}
C {code_shown.sym} 0 900 0 0 {name=DECK only_toplevel=true value="* Switches of 1 kohm hold pg at vdd and ng at vss until 1 us
shold_pg vdd pg hold 0 hold
shold_ng ng 0 hold 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15
* The loop also rests at zero current, so the operating point starts from the running state.
* Set the PMOS lines too. With ng and nc alone, some extracted netlists of the same circuit settled
* in the false state of review finding R16, with IP at 0.05 nA and rb at 32 kV.
.nodeset v(ng)=0.73 v(nc)=1.03 v(pg)=2.18 v(pc)=1.89
.control
option method=gear

* Operating point with the switches open
alter @vhold[pwl] = [ 0 0 1u 0 ]
op
let ip_na = i(vload) * 1e9
print ip_na

* Void the run unless the loop runs at the operating point, with IP at half the prediction at tt at least
let ip_least_na = 45.324 / 2
if ip_na lt ip_least_na
  echo \\"Error: IP is under half the IP predicted at tt at the operating point, so the loop rests at zero\\"
end
set ip_running = \\"$&ip_na\\"

* Hold the zero state from the operating point of the held cell, and release it at 1 us
alter @vhold[pwl] = [ 0 1 1u 1 1.01u 0 ]
tran 20n 101u
let io = i(vload)
let ip_held_pa = io[0] * 1e12
print ip_held_pa

* Time from the release until IP stays above 90 %, or the whole 100 us when it never does
let threshold = 0.9 * $ip_running * 1e-9
let below = time * (io lt threshold)
let after_release = (vecmax(below) - 1u) * 1e6
let release_us = (after_release + abs(after_release)) / 2
print release_us
.endc"}
C {sky130_fd_pr/corner.sym} 2000 -200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 2200 -200 0 0 {name=PARAMETERS only_toplevel=true value=".param vdd=3.2"}
