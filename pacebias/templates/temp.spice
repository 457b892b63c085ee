* Temperature bench: drift of every output from -40 to 125 C against 27 C

* Supply, block and bench loads
vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vdd}
<<dut:bias_ref>>
<<loads>>

.nodeset v(xdut.ng)=<<node:ng>> v(xdut.nc)=<<node:nc>> v(xdut.pg)=<<node:pg>> v(xdut.pc)=<<node:pc>>

.control

* Outputs at 27 C
op
<<running>>
set base = $curplot
let room = vector(<<count>>)
let index = 0
foreach output <<outputs>>
  let room[index] = i(vm$output)
  let index = index + 1
end

* Sweep the temperature in 1 C steps from 27 C up and from 27 C down
* Each point of a DC sweep starts from the one before, so the block stays in its running state. Single
* operating points at each temperature started from the zero state at 5 C and 3.8 V.
let lowest = vector(<<count>>) + 1e9
let highest = vector(<<count>>) - 1e9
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
  foreach output <<outputs>>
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
foreach output <<outputs>>
  let drift_pct = lowest[index]
  print drift_pct
  let drift_pct = highest[index]
  print drift_pct
  let index = index + 1
end
.endc
.end
