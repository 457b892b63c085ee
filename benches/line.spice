* Line bench: largest local slope of every output over the supply range
* Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/line.spice rather than this file.

* Supply, block and bench loads
vvdd vdd 0 dc {vdd} pwl(0 2.5 13.5m 3.85)
vrail rail 0 dc {vdd} pwl(0 2.5 13.5m 3.85)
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

* Start from the running state that the tool predicts (review finding R4)
.nodeset v(xdut.ng)=0.73 v(xdut.nc)=1.03 v(xdut.pg)={vdd-1.02} v(xdut.pc)={vdd-1.31}
+ v(xdut.e)=0.68 v(xdut.rc)=0.68 v(xdut.cp)={vdd-1.11} v(xdut.sum)=1.06

* Step the sources, not gmin, where Newton's method alone does not converge
* Under the compatibility mode hsa, gmin stepping took the extracted block at ss_cold and 2.6 V to
* a false state with rc at 13 kV. Source stepping follows the supply up from zero, as the block does.
.option gminsteps=0

.control
option method=gear
op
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

* Ramp the supply slowly in a transient rather than sweep it, from 100 mV below the range
* A DC sweep of the block restarts some points from zero, where the PTAT loop rests. The ramp starts
* low so that every sample carries the same small charging current.
tran 50u 13.5m

* Slope of each output in 50 mV steps from 2.6 to 3.8 V, against the output at 3.2 V
foreach output 1 2 3 4 5 6 7 8
  linearize i(vm$output)
  let io = vector(25)
  let index = 0
  repeat 25
    let io[index] = i(vm$output)[20 + 10 * index]
    let index = index + 1
  end
  let step = (io[1,24] - io[0,23]) / 0.05 / io[12] * 100
  let rising = vecmax(step)
  let falling = vecmin(step)
  let rising_wins = abs(rising) ge abs(falling)
  let sens_pct_per_v = rising_wins * rising + (1 - rising_wins) * falling
  print sens_pct_per_v
  setplot tran1
end
.endc
.end
