* Start-up bench: every output after a supply ramp from an all-zero state
* Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/startup.spice rather than this file.

* Supply, block and bench loads
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
vrail rail 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
xdut vdd 0 out1 out2 out3 out4 out5 out6 out7 out8 bias_ref
vm1 l1 out1 0 ac 0
xload1 l1 l1 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm2 l2 out2 0 ac 0
xload2 l2 l2 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm3 l3 out3 0 ac 0
xload3 l3 l3 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm4 l4 out4 0 ac 0
xload4 l4 l4 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm5 l5 out5 0 ac 0
xload5 l5 l5 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm6 l6 out6 0 ac 0
xload6 l6 l6 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm7 l7 out7 0 ac 0
xload7 l7 l7 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm8 l8 out8 0 ac 0
xload8 l8 l8 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1

* Pull on the gate line of the PTAT core, in the search for the target only
ikick xdut.pg 0 dc 0 pwl(0 0 1 0)

* Start from the running state that the tool predicts (review finding R4)
.nodeset v(xdut.ng)=0.73 v(xdut.nc)=1.03 v(xdut.pg)={vdd-1.02} v(xdut.pc)={vdd-1.31}
+ v(xdut.e)=0.68 v(xdut.rc)=0.68 v(xdut.cp)={vdd-1.11} v(xdut.sum)=1.06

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
set ramp = "$&ramp"
set supply = "$&supply"

* Where the operating point misses the running state, start the PTAT core with a pull on its gate line
* A block whose zero state is a solution, such as one without its injector, can settle there even
* from the nodeset, and where source stepping fails, ngspice's transient fallback leaves the supply
* at its value at time zero. A pull of 1 uA for 10 us at a steady rail starts the block, and the last
* point of 60 us is the running state that the ramp is timed against.
let outside = (v(xdut.rb) lt 0.04) + (v(xdut.rb) gt v(vdd)) + (v(xdut.rc) lt 0.34) + (v(xdut.rc) gt v(vdd))
if outside gt 0
  echo "Note: the operating point misses the running state, so a pull on pg starts the block"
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
    echo "Error: RB holds under 0.04 V, half its prediction, so the block rests at zero"
  end
  if rb_v gt v(vdd)[length(time) - 1]
    echo "Error: RB lies above the rail, so the operating point is false"
  end
  let rc_v = v(xdut.rc)[length(time) - 1]
  print rc_v
  if rc_v lt 0.34
    echo "Error: RC holds under 0.34 V, half its prediction, so the block rests at zero"
  end
  if rc_v gt v(vdd)[length(time) - 1]
    echo "Error: RC lies above the rail, so the operating point is false"
  end
  let last = length(time) - 1
  let index = 0
  foreach output 1 2 3 4 5 6 7 8
    let {$base}.target[index] = i(vm$output)[last]
    let index = index + 1
  end
else
  * Void the run unless RB and RC each hold half the voltage that the tool predicts at tt,
  * and within the rails
  let rb_v = v(xdut.rb)
  print rb_v
  if rb_v lt 0.04
    echo "Error: RB holds under 0.04 V, half its prediction, so the block rests at zero"
  end
  if rb_v gt v(vdd)
    echo "Error: RB lies above the rail, so the operating point is false"
  end
  let rc_v = v(xdut.rc)
  print rc_v
  if rc_v lt 0.34
    echo "Error: RC holds under 0.34 V, half its prediction, so the block rests at zero"
  end
  if rc_v gt v(vdd)
    echo "Error: RC lies above the rail, so the operating point is false"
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
set stop = "$&stop"
set step = "$&step"
tran $step $stop 0 $step

* Time from the end of the ramp until each output stays above 90 %, or the whole 60 us when it never does
let index = 0
foreach output 1 2 3 4 5 6 7 8
  let io = i(vm$output)
  let below = time * (io lt 0.9 * {$base}.target[index])
  let after_ramp = (vecmax(below) - $ramp) * 1e6
  let t90_us = (after_ramp + abs(after_ramp)) / 2
  print t90_us
  let index = index + 1
end
.endc
.end
