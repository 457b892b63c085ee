* Temperature bench: drift of every output from -40 to 125 C against 27 C
* Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/temp.spice rather than this file.

* Supply, block and bench loads
vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vdd}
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

.nodeset v(xdut.ng)=0.73 v(xdut.nc)=1.03 v(xdut.pg)=2.18 v(xdut.pc)=1.89

.control

* Outputs at 27 C
op
* Void the run unless RB and RC each hold half the voltage that the tool predicts at tt
let rb_v = v(xdut.rb)
print rb_v
if rb_v lt 0.04
  echo "Error: RB holds under 0.04 V, half its prediction, so the block rests at zero"
end
let rc_v = v(xdut.rc)
print rc_v
if rc_v lt 0.34
  echo "Error: RC holds under 0.34 V, half its prediction, so the block rests at zero"
end
set base = $curplot
let room = vector(8)
let index = 0
foreach output 1 2 3 4 5 6 7 8
  let room[index] = i(vm$output)
  let index = index + 1
end

* Sweep the temperature in 1 C steps from 27 C up and from 27 C down
* Each point of a DC sweep starts from the one before, so the block stays in its running state. Single
* operating points at each temperature started from the zero state at 5 C and 3.8 V.
let lowest = vector(8) + 1e9
let highest = vector(8) - 1e9
foreach stop 125 -40
  let direction = ($stop gt 27) * 2 - 1
  set step = "$&direction"
  dc temp 27 $stop $step
  let outside = (vecmin(v(xdut.pg)) lt -0.1) + (vecmax(v(xdut.pg) - v(vdd)) gt 0.1) + (vecmin(v(xdut.ng)) lt -0.1)
  if outside gt 0
    echo "Error: a sweep from 27 C leaves the rails"
  end

  * Take every 15 C from -40 C, each against its value at 27 C
  let temperature = 27 + $step * vector(length(v(vdd)))
  let on_grid = ((temperature + 40) % 15 lt 0.5) * (temperature ge -40) * (temperature le 125)
  let index = 0
  foreach output 1 2 3 4 5 6 7 8
    let drift = (i(vm$output) / {$base}.room[index] - 1) * 100
    let low = {$base}.lowest[index]
    let high = {$base}.highest[index]
    let least = vecmin(drift * on_grid + 1e9 * (1 - on_grid))
    let most = vecmax(drift * on_grid - 1e9 * (1 - on_grid))
    let {$base}.lowest[index] = (least lt low) * least + (least ge low) * low
    let {$base}.highest[index] = (most gt high) * most + (most le high) * high
    let index = index + 1
  end
end

* Both extremes of every output
setplot $base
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
