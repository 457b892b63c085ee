v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Release bench: output of the core after the PTAT loop's zero state is released at a steady rail} 0 -560 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/bias_core_release.spice rather than this file.} 0 -500 0 0 0.3 0.3 {}
T {Supply, cell and bench load} -40 -10 0 0 0.4 0.4 {}
T {Switches of 1 kohm hold pg at vdd and ng at vss until 1 us} -40 390 0 0 0.4 0.4 {}
T {For a simulation in xschem at tt only. signoff runs the plain deck, with the kit's models, the corner's parameters and the cell's netlist of its own.} 2000 -300 0 0 0.3 0.3 {}
N 0 70 0 50 {lab=vdd}
N 0 130 0 150 {lab=0}
N 120 70 120 50 {lab=rail}
N 120 130 120 150 {lab=0}
N 240 80 220 80 {lab=vdd}
N 240 100 220 100 {lab=0}
N 240 120 220 120 {lab=out}
N 500 70 500 50 {lab=lout}
N 500 130 500 150 {lab=out}
N 640 70 640 50 {lab=rail}
N 600 100 580 100 {lab=lout}
N 640 130 640 150 {lab=lout}
N 640 100 660 100 {lab=rail}
N 0 470 0 450 {lab=hold}
N 0 530 0 550 {lab=0}
C {vsource.sym} 0 100 0 0 {name=vvdd value="\{vdd\}"}
C {lab_pin.sym} 0 50 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 150 3 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 120 100 0 0 {name=vrail value="\{vdd\}"}
C {lab_pin.sym} 120 50 1 0 {name=l3 sig_type=std_logic lab=rail}
C {lab_pin.sym} 120 150 3 0 {name=l4 sig_type=std_logic lab=0}
C {bias_core.sym} 320 100 0 0 {name=xdut}
C {lab_pin.sym} 220 80 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} 220 120 0 0 {name=l7 sig_type=std_logic lab=out}
C {vsource.sym} 500 100 0 0 {name=vmout value="0"}
C {lab_pin.sym} 500 50 1 0 {name=l8 sig_type=std_logic lab=lout}
C {lab_pin.sym} 500 150 3 0 {name=l9 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 100 0 0 {name=load L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 50 1 0 {name=l10 sig_type=std_logic lab=rail}
C {lab_pin.sym} 580 100 0 0 {name=l11 sig_type=std_logic lab=lout}
C {lab_pin.sym} 640 150 3 0 {name=l12 sig_type=std_logic lab=lout}
C {lab_pin.sym} 660 100 2 0 {name=l13 sig_type=std_logic lab=rail}
C {vsource.sym} 0 500 0 0 {name=vhold value="pwl(0 1 1u 1 1.01u 0)"}
C {lab_pin.sym} 0 450 1 0 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 550 3 0 {name=l15 sig_type=std_logic lab=0}
C {code_shown.sym} 0 900 0 0 {name=DECK only_toplevel=true value="* Switches of 1 kohm hold pg at vdd and ng at vss until 1 us
shold_pg vdd xdut.pg hold 0 hold
shold_ng xdut.ng 0 hold 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15
.control
option method=gear

* Operating point with the switches open
alter @vhold[pwl] = [ 0 0 1u 0 ]
op
print all
let iout_na = i(vmout) * 1e9
print iout_na v(xdut.rb) v(xdut.rc)
set iout_running = \\"$&iout_na\\"

* Hold the zero state, and release it at 1 us
alter @vhold[pwl] = [ 0 1 1u 1 1.01u 0 ]
tran 20n 101u
let io = i(vmout)
let iout_held_pa = io[0] * 1e12
print iout_held_pa

* Time from the release until the output stays above 90 %, or the whole 100 us when it never does
let threshold = 0.9 * $iout_running * 1e-9
let below = time * (io lt threshold)
let after_release = (vecmax(below) - 1u) * 1e6
let release_us = (after_release + abs(after_release)) / 2
print release_us
.endc"}
C {sky130_fd_pr/corner.sym} 2000 -200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 2200 -200 0 0 {name=PARAMETERS only_toplevel=true value=".param vdd=3.2"}
