* Temperature bench: drift of every output from -40 to 125 C against 27 C
* Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/temp.spice rather than this file.

* Supply, block and bench loads
* The supplies hold a flat wave that a point of the sweep may turn into a ramp from zero.
vvdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vrail rail 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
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

* Keep ngspice's gmin stepping, and power the block up where a point misses the running state
* With source stepping alone, points at every corner fell through to ngspice's transient operating
* point, which gave drifts of -46 % and +44 % at ff_hot_res_high.

.control

* Outputs at 27 C
set temperature = 27
* The kit's resistors as ngspice runs them
option temp=$temperature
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
set base = $curplot
let room = vector(8)
let index = 0
foreach output 1 2 3 4 5 6 7 8
  let room[index] = i(vm$output)
  let index = index + 1
end

* Outputs every 15 C from -40 C, each against its value at 27 C
* Keep the extremes in the plot of the point at 27 C, because each analysis opens a plot of its own.
let lowest = vector(8) + 1e9
let highest = vector(8) - 1e9
let present = vector(8)
let core = 0
let supply = v(vdd)
set supply = "$&supply"
foreach temperature -40 -25 -10 5 20 35 50 65 80 95 110 125
  * The kit's resistors as ngspice runs them
  option temp=$temperature

  * Take the operating point, or where it misses the running state, power the block up from zero
  * The operating point of the extracted block fell into a false state at ss_cold, 2.6 V and -40 C, and at
  * ff_hot, 2.6 V and 50 C, with rc above the rail. A supply ramp of 10 us and 90 us to settle reach the
  * running state as the block does in use.
  op
  let outside = (v(xdut.rb) lt 0.5 * {$base}.rb_v) + (v(xdut.rc) lt 0.5 * {$base}.rc_v) + (v(xdut.rc) gt v(vdd))
  let index = 0
  foreach output 1 2 3 4 5 6 7 8
    let {$base}.present[index] = i(vm$output)
    let index = index + 1
  end
  let {$base}.core = -i(vvdd)
  if outside gt 0
    echo "Note: the operating point at $temperature C misses the running state, so the block powers up"
    alter @vvdd[pwl] = [ 0 0 10u $supply 1 $supply ]
    alter @vrail[pwl] = [ 0 0 10u $supply 1 $supply ]
    tran 100n 100u
    alter @vvdd[pwl] = [ 0 $supply 1 $supply ]
    alter @vrail[pwl] = [ 0 $supply 1 $supply ]
    let last = length(time) - 1
    let outside = (v(xdut.rb)[last] lt 0.5 * {$base}.rb_v) + (v(xdut.rc)[last] lt 0.5 * {$base}.rc_v)
    let outside = outside + (v(xdut.rc)[last] gt v(vdd)[last])
    if outside gt 0
      echo "Error: the block at $temperature C settles outside the running state"
    end
    let index = 0
    foreach output 1 2 3 4 5 6 7 8
      let {$base}.present[index] = i(vm$output)[last]
      let index = index + 1
    end
    let {$base}.core = -i(vvdd)[last]
  end

  * Compare each output with its value at 27 C
  let index = 0
  foreach output 1 2 3 4 5 6 7 8
    let drift = ({$base}.present[index] / {$base}.room[index] - 1) * 100
    let low = {$base}.lowest[index]
    let high = {$base}.highest[index]
    let {$base}.lowest[index] = (drift lt low) * drift + (drift ge low) * low
    let {$base}.highest[index] = (drift gt high) * drift + (drift le high) * high
    let index = index + 1
  end
end

* Both extremes of every output, and the core current of the last point, 125 C
setplot $base
let icore_na = core * 1e9
print icore_na
let index = 0
foreach output 1 2 3 4 5 6 7 8
  let drift_pct = lowest[index]
  print drift_pct
  let drift_pct = highest[index]
  print drift_pct
  let index = index + 1
end
.endc
.end
