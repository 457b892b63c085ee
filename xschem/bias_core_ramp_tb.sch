v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp bench: output of the core after a supply ramp from an all-zero state} 0 -560 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/bias_core_ramp.spice rather than this file.} 0 -500 0 0 0.3 0.3 {}
T {Supply, cell and bench load} -40 -10 0 0 0.4 0.4 {}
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
C {vsource.sym} 0 100 0 0 {name=vvdd value="dc \{vdd\} pwl(0 0 \{ramp_us * 1u\} \{vdd\})"}
C {lab_pin.sym} 0 50 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 150 3 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 120 100 0 0 {name=vrail value="dc \{vdd\} pwl(0 0 \{ramp_us * 1u\} \{vdd\})"}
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
C {code_shown.sym} 0 500 0 0 {name=DECK only_toplevel=true value=".control
option method=gear

* Operating point at the corner
op
print all
let iout_na = i(vmout) * 1e9
print iout_na v(xdut.rb) v(xdut.rc)
set iout_corner = \\"$&iout_na\\"

* Ramp from an all-zero state and follow the output for 100 us after the end of the ramp
* Start from the operating point at zero supply, not with uic, because under uic ngspice takes
* the .nodeset values as the initial state. Take the time step from the length, so that the 1 ms
* ramp runs in a few thousand steps.
let coefficients = @vvdd[pwl]
let ramp = coefficients[2]
let stop = ramp + 100u
let step = stop / 5000
set ramp = \\"$&ramp\\"
set stop = \\"$&stop\\"
set step = \\"$&step\\"
tran $step $stop

* Time from the end of the ramp until the output stays above 90 %, or the whole 100 us when it never does
let io = i(vmout)
let threshold = 0.9 * $iout_corner * 1e-9
let below = time * (io lt threshold)
let after_ramp = (vecmax(below) - $ramp) * 1e6
let t90_us = (after_ramp + abs(after_ramp)) / 2
print t90_us
.endc"}
C {sky130_fd_pr/corner.sym} 2000 -200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 2200 -200 0 0 {name=PARAMETERS only_toplevel=true value=".param vdd=3.2 ramp_us=10"}
