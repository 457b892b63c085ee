* Temperature bench: drift of every output from -40 to 125 C against 27 C

* Supply, block and bench loads
* The supplies hold a flat wave that a point of the sweep may turn into a ramp from zero.
vvdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vrail rail 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
<<dut:bias_ref>>
<<loads>>

<<nodeset>>

* Keep ngspice's gmin stepping, and power the block up where a point misses the running state
* With source stepping alone, points at every corner fell through to ngspice's transient operating
* point, which gave drifts of -46 % and +44 % at ff_hot_res_high.

.control

* Outputs at 27 C
set temperature = 27
<<documented>>
option temp=$temperature
op
<<running>>
set base = $curplot
let room = vector(<<count>>)
let index = 0
foreach output <<outputs>>
  let room[index] = i(vm$output)
  let index = index + 1
end

* Outputs every 15 C from -40 C, each against its value at 27 C
* Keep the extremes in the plot of the point at 27 C, because each analysis opens a plot of its own.
let lowest = vector(<<count>>) + 1e9
let highest = vector(<<count>>) - 1e9
let present = vector(<<count>>)
let core = 0
let supply = v(vdd)
set supply = "$&supply"
foreach temperature -40 -25 -10 5 20 35 50 65 80 95 110 125
  <<documented>>
  option temp=$temperature

  * Take the operating point, or where it misses the running state, power the block up from zero
  * The operating point of the extracted block fell into a false state at ss_cold, 2.6 V and -40 C, and at
  * ff_hot, 2.6 V and 50 C, with rc above the rail. A supply ramp of 10 us and 90 us to settle reach the
  * running state as the block does in use.
  op
  let outside = (v(xdut.rb) lt 0.5 * {$base}.rb_v) + (v(xdut.rc) lt 0.5 * {$base}.rc_v) + (v(xdut.rc) gt v(vdd))
  let index = 0
  foreach output <<outputs>>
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
    foreach output <<outputs>>
      let {$base}.present[index] = i(vm$output)[last]
      let index = index + 1
    end
    let {$base}.core = -i(vvdd)[last]
  end

  * Compare each output with its value at 27 C
  let index = 0
  foreach output <<outputs>>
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
foreach output <<outputs>>
  let drift_pct = lowest[index]
  print drift_pct
  let drift_pct = highest[index]
  print drift_pct
  let index = index + 1
end
.endc
.end
