v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up bench: every output after a supply ramp from an all-zero state} 0 -560 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/startup.spice rather than this file.} 0 -500 0 0 0.3 0.3 {}
T {Supply, block and bench loads} -40 -10 0 0 0.4 0.4 {}
T {For a simulation in xschem at tt only. signoff runs the plain deck, with the kit's models, the corner's parameters and the cell's netlist of its own.} 2000 -300 0 0 0.3 0.3 {}
N 0 70 0 50 {lab=vdd}
N 0 130 0 150 {lab=0}
N 120 70 120 50 {lab=rail}
N 120 130 120 150 {lab=0}
N 240 10 220 10 {lab=vdd}
N 240 30 220 30 {lab=0}
N 240 50 220 50 {lab=out1}
N 240 70 220 70 {lab=out2}
N 240 90 220 90 {lab=out3}
N 240 110 220 110 {lab=out4}
N 240 130 220 130 {lab=out5}
N 240 150 220 150 {lab=out6}
N 240 170 220 170 {lab=out7}
N 240 190 220 190 {lab=out8}
N 500 70 500 50 {lab=l1}
N 500 130 500 150 {lab=out1}
N 640 70 640 50 {lab=rail}
N 600 100 580 100 {lab=l1}
N 640 130 640 150 {lab=l1}
N 640 100 660 100 {lab=rail}
N 800 70 800 50 {lab=l2}
N 800 130 800 150 {lab=out2}
N 940 70 940 50 {lab=rail}
N 900 100 880 100 {lab=l2}
N 940 130 940 150 {lab=l2}
N 940 100 960 100 {lab=rail}
N 1100 70 1100 50 {lab=l3}
N 1100 130 1100 150 {lab=out3}
N 1240 70 1240 50 {lab=rail}
N 1200 100 1180 100 {lab=l3}
N 1240 130 1240 150 {lab=l3}
N 1240 100 1260 100 {lab=rail}
N 1400 70 1400 50 {lab=l4}
N 1400 130 1400 150 {lab=out4}
N 1540 70 1540 50 {lab=rail}
N 1500 100 1480 100 {lab=l4}
N 1540 130 1540 150 {lab=l4}
N 1540 100 1560 100 {lab=rail}
N 1700 70 1700 50 {lab=l5}
N 1700 130 1700 150 {lab=out5}
N 1840 70 1840 50 {lab=rail}
N 1800 100 1780 100 {lab=l5}
N 1840 130 1840 150 {lab=l5}
N 1840 100 1860 100 {lab=rail}
N 2000 70 2000 50 {lab=l6}
N 2000 130 2000 150 {lab=out6}
N 2140 70 2140 50 {lab=rail}
N 2100 100 2080 100 {lab=l6}
N 2140 130 2140 150 {lab=l6}
N 2140 100 2160 100 {lab=rail}
N 2300 70 2300 50 {lab=l7}
N 2300 130 2300 150 {lab=out7}
N 2440 70 2440 50 {lab=rail}
N 2400 100 2380 100 {lab=l7}
N 2440 130 2440 150 {lab=l7}
N 2440 100 2460 100 {lab=rail}
N 2600 70 2600 50 {lab=l8}
N 2600 130 2600 150 {lab=out8}
N 2740 70 2740 50 {lab=rail}
N 2700 100 2680 100 {lab=l8}
N 2740 130 2740 150 {lab=l8}
N 2740 100 2760 100 {lab=rail}
C {vsource.sym} 0 100 0 0 {name=vvdd value="dc \{vdd\} pwl(0 0 \{ramp_us * 1u\} \{vdd\})"}
C {lab_pin.sym} 0 50 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 150 3 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 120 100 0 0 {name=vrail value="dc \{vdd\} pwl(0 0 \{ramp_us * 1u\} \{vdd\})"}
C {lab_pin.sym} 120 50 1 0 {name=l3 sig_type=std_logic lab=rail}
C {lab_pin.sym} 120 150 3 0 {name=l4 sig_type=std_logic lab=0}
C {bias_ref.sym} 320 100 0 0 {name=xdut}
C {lab_pin.sym} 220 10 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} 220 50 0 0 {name=l7 sig_type=std_logic lab=out1}
C {lab_pin.sym} 220 70 0 0 {name=l8 sig_type=std_logic lab=out2}
C {lab_pin.sym} 220 90 0 0 {name=l9 sig_type=std_logic lab=out3}
C {lab_pin.sym} 220 110 0 0 {name=l10 sig_type=std_logic lab=out4}
C {lab_pin.sym} 220 130 0 0 {name=l11 sig_type=std_logic lab=out5}
C {lab_pin.sym} 220 150 0 0 {name=l12 sig_type=std_logic lab=out6}
C {lab_pin.sym} 220 170 0 0 {name=l13 sig_type=std_logic lab=out7}
C {lab_pin.sym} 220 190 0 0 {name=l14 sig_type=std_logic lab=out8}
C {vsource.sym} 500 100 0 0 {name=vm1 value="0 ac 0"}
C {lab_pin.sym} 500 50 1 0 {name=l15 sig_type=std_logic lab=l1}
C {lab_pin.sym} 500 150 3 0 {name=l16 sig_type=std_logic lab=out1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 100 0 0 {name=load1 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 50 1 0 {name=l17 sig_type=std_logic lab=rail}
C {lab_pin.sym} 580 100 0 0 {name=l18 sig_type=std_logic lab=l1}
C {lab_pin.sym} 640 150 3 0 {name=l19 sig_type=std_logic lab=l1}
C {lab_pin.sym} 660 100 2 0 {name=l20 sig_type=std_logic lab=rail}
C {vsource.sym} 800 100 0 0 {name=vm2 value="0 ac 0"}
C {lab_pin.sym} 800 50 1 0 {name=l21 sig_type=std_logic lab=l2}
C {lab_pin.sym} 800 150 3 0 {name=l22 sig_type=std_logic lab=out2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 100 0 0 {name=load2 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 50 1 0 {name=l23 sig_type=std_logic lab=rail}
C {lab_pin.sym} 880 100 0 0 {name=l24 sig_type=std_logic lab=l2}
C {lab_pin.sym} 940 150 3 0 {name=l25 sig_type=std_logic lab=l2}
C {lab_pin.sym} 960 100 2 0 {name=l26 sig_type=std_logic lab=rail}
C {vsource.sym} 1100 100 0 0 {name=vm3 value="0 ac 0"}
C {lab_pin.sym} 1100 50 1 0 {name=l27 sig_type=std_logic lab=l3}
C {lab_pin.sym} 1100 150 3 0 {name=l28 sig_type=std_logic lab=out3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 100 0 0 {name=load3 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1240 50 1 0 {name=l29 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1180 100 0 0 {name=l30 sig_type=std_logic lab=l3}
C {lab_pin.sym} 1240 150 3 0 {name=l31 sig_type=std_logic lab=l3}
C {lab_pin.sym} 1260 100 2 0 {name=l32 sig_type=std_logic lab=rail}
C {vsource.sym} 1400 100 0 0 {name=vm4 value="0 ac 0"}
C {lab_pin.sym} 1400 50 1 0 {name=l33 sig_type=std_logic lab=l4}
C {lab_pin.sym} 1400 150 3 0 {name=l34 sig_type=std_logic lab=out4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 100 0 0 {name=load4 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1540 50 1 0 {name=l35 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1480 100 0 0 {name=l36 sig_type=std_logic lab=l4}
C {lab_pin.sym} 1540 150 3 0 {name=l37 sig_type=std_logic lab=l4}
C {lab_pin.sym} 1560 100 2 0 {name=l38 sig_type=std_logic lab=rail}
C {vsource.sym} 1700 100 0 0 {name=vm5 value="0 ac 0"}
C {lab_pin.sym} 1700 50 1 0 {name=l39 sig_type=std_logic lab=l5}
C {lab_pin.sym} 1700 150 3 0 {name=l40 sig_type=std_logic lab=out5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 100 0 0 {name=load5 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 50 1 0 {name=l41 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1780 100 0 0 {name=l42 sig_type=std_logic lab=l5}
C {lab_pin.sym} 1840 150 3 0 {name=l43 sig_type=std_logic lab=l5}
C {lab_pin.sym} 1860 100 2 0 {name=l44 sig_type=std_logic lab=rail}
C {vsource.sym} 2000 100 0 0 {name=vm6 value="0 ac 0"}
C {lab_pin.sym} 2000 50 1 0 {name=l45 sig_type=std_logic lab=l6}
C {lab_pin.sym} 2000 150 3 0 {name=l46 sig_type=std_logic lab=out6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 100 0 0 {name=load6 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2140 50 1 0 {name=l47 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2080 100 0 0 {name=l48 sig_type=std_logic lab=l6}
C {lab_pin.sym} 2140 150 3 0 {name=l49 sig_type=std_logic lab=l6}
C {lab_pin.sym} 2160 100 2 0 {name=l50 sig_type=std_logic lab=rail}
C {vsource.sym} 2300 100 0 0 {name=vm7 value="0 ac 0"}
C {lab_pin.sym} 2300 50 1 0 {name=l51 sig_type=std_logic lab=l7}
C {lab_pin.sym} 2300 150 3 0 {name=l52 sig_type=std_logic lab=out7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 100 0 0 {name=load7 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 50 1 0 {name=l53 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2380 100 0 0 {name=l54 sig_type=std_logic lab=l7}
C {lab_pin.sym} 2440 150 3 0 {name=l55 sig_type=std_logic lab=l7}
C {lab_pin.sym} 2460 100 2 0 {name=l56 sig_type=std_logic lab=rail}
C {vsource.sym} 2600 100 0 0 {name=vm8 value="0 ac 0"}
C {lab_pin.sym} 2600 50 1 0 {name=l57 sig_type=std_logic lab=l8}
C {lab_pin.sym} 2600 150 3 0 {name=l58 sig_type=std_logic lab=out8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2720 100 0 0 {name=load8 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2740 50 1 0 {name=l59 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2680 100 0 0 {name=l60 sig_type=std_logic lab=l8}
C {lab_pin.sym} 2740 150 3 0 {name=l61 sig_type=std_logic lab=l8}
C {lab_pin.sym} 2760 100 2 0 {name=l62 sig_type=std_logic lab=rail}
C {code_shown.sym} 0 500 0 0 {name=DECK only_toplevel=true value="* Pull on the gate line of the PTAT core, in the search for the target only
ikick xdut.pg 0 dc 0 pwl(0 0 1 0)
* Start from the running state that the tool predicts (review finding R4)
.nodeset v(xdut.ng)=0.73 v(xdut.nc)=1.03 v(xdut.pg)=\{vdd-1.02\} v(xdut.pc)=\{vdd-1.31\}
+ v(xdut.e)=0.68 v(xdut.rc)=0.68 v(xdut.cp)=\{vdd-1.11\} v(xdut.sum)=1.06
* Step the sources, not gmin, where Newton's method alone does not converge
* Under the compatibility mode hsa, gmin stepping took the extracted block at ss_cold and 2.6 V to
* a false state with rc at 13 kV. Source stepping follows the supply up from zero, as the block does.
.option gminsteps=0
.control
option method=gear

* Operating point at the corner, the target of every output
op
set base = $curplot
let target = vector(8)
let index = 0
foreach output 1 2 3 4 5 6 7 8
  let target[index] = i(vm$output)
  let index = index + 1
end
let coefficients = @vvdd[pwl]
let ramp = coefficients[2]
let supply = @vvdd[dc]
set ramp = \\"$&ramp\\"
set supply = \\"$&supply\\"

* Where the operating point misses the running state, start the PTAT core with a pull on its gate line
* A block whose zero state is a solution, such as one without its injector, can settle there even
* from the nodeset, and where source stepping fails, ngspice's transient fallback leaves the supply
* at its value at time zero. A pull of 1 uA for 10 us at a steady rail starts the block, and the last
* point of 60 us is the running state that the ramp is timed against.
let outside = (v(xdut.rb) lt 0.04) + (v(xdut.rb) gt v(vdd)) + (v(xdut.rc) lt 0.34) + (v(xdut.rc) gt v(vdd))
if outside gt 0
  echo \\"Note: the operating point misses the running state, so a pull on pg starts the block\\"
  alter @vvdd[pwl] = [ 0 $supply 1 $supply ]
  alter @vrail[pwl] = [ 0 $supply 1 $supply ]
  alter @ikick[pwl] = [ 0 0 1u 0 2u 1u 11u 1u 12u 0 1 0 ]
  tran 100n 60u
  alter @ikick[pwl] = [ 0 0 1 0 ]
  alter @vvdd[pwl] = [ 0 0 $ramp $supply ]
  alter @vrail[pwl] = [ 0 0 $ramp $supply ]
  * Void the run unless RB and RC each hold half the voltage that the tool predicts at tt,
  * and within the rails
  let rb_v = v(xdut.rb)[length(time) - 1]
  print rb_v
  if rb_v lt 0.04
    echo \\"Error: RB holds under 0.04 V, half its prediction, so the block rests at zero\\"
  end
  if rb_v gt v(vdd)[length(time) - 1]
    echo \\"Error: RB lies above the rail, so the operating point is false\\"
  end
  let rc_v = v(xdut.rc)[length(time) - 1]
  print rc_v
  if rc_v lt 0.34
    echo \\"Error: RC holds under 0.34 V, half its prediction, so the block rests at zero\\"
  end
  if rc_v gt v(vdd)[length(time) - 1]
    echo \\"Error: RC lies above the rail, so the operating point is false\\"
  end
  let last = length(time) - 1
  let index = 0
  foreach output 1 2 3 4 5 6 7 8
    let \{$base\}.target[index] = i(vm$output)[last]
    let index = index + 1
  end
else
  * Void the run unless RB and RC each hold half the voltage that the tool predicts at tt,
  * and within the rails
  let rb_v = v(xdut.rb)
  print rb_v
  if rb_v lt 0.04
    echo \\"Error: RB holds under 0.04 V, half its prediction, so the block rests at zero\\"
  end
  if rb_v gt v(vdd)
    echo \\"Error: RB lies above the rail, so the operating point is false\\"
  end
  let rc_v = v(xdut.rc)
  print rc_v
  if rc_v lt 0.34
    echo \\"Error: RC holds under 0.34 V, half its prediction, so the block rests at zero\\"
  end
  if rc_v gt v(vdd)
    echo \\"Error: RC lies above the rail, so the operating point is false\\"
  end
end
setplot $base

* Ramp from an all-zero state and follow the outputs for 60 us after the end of the ramp
* Start from the operating point at zero supply, not with uic, because under uic ngspice takes
* the .nodeset values as the initial state. Take the longest time step from the length, 750 steps in
* all, which times a 1 us ramp to 0.08 us and a 1 ms ramp to 1.4 us at a cost that CI can carry. Twice
* as many steps moved the latest start, 10.2 us at ff_hot_res_high, by 0.14 us.
let stop = ramp + 60u
let step = stop / 750
set stop = \\"$&stop\\"
set step = \\"$&step\\"
tran $step $stop 0 $step

* Time from the end of the ramp until each output stays above 90 %, or the whole 60 us when it never does
let index = 0
foreach output 1 2 3 4 5 6 7 8
  let io = i(vm$output)
  let below = time * (io lt 0.9 * \{$base\}.target[index])
  let after_ramp = (vecmax(below) - $ramp) * 1e6
  let t90_us = (after_ramp + abs(after_ramp)) / 2
  print t90_us
  let index = index + 1
end
.endc"}
C {sky130_fd_pr/corner.sym} 2000 -200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 2200 -200 0 0 {name=PARAMETERS only_toplevel=true value=".param vdd=3.2 ramp_us=10"}
