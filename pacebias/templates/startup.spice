* Start-up bench: every output after a supply ramp from an all-zero state

* Supply, block and bench loads
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
vrail rail 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
<<dut:bias_ref>>
<<loads>>

<<nodeset>>

<<stepping>>

.control
option method=gear

* Operating point at the corner, the target of every output
op
<<running>>
set base = $curplot
let target = vector(<<count>>)
let index = 0
foreach output <<outputs>>
  let target[index] = i(vm$output)
  let index = index + 1
end

* Ramp from an all-zero state and follow the outputs for 60 us after the end of the ramp
* Start from the operating point at zero supply, not with uic, because under uic ngspice takes
* the .nodeset values as the initial state. Take the time step from the length, so that the 1 ms
* ramp runs in 1500 steps at most, each under 1 us.
let coefficients = @vvdd[pwl]
let ramp = coefficients[2]
let stop = ramp + 60u
let step = stop / 1500
set ramp = "$&ramp"
set stop = "$&stop"
set step = "$&step"
tran $step $stop 0 $step

* Time from the end of the ramp until each output stays above 90 %, or the whole 60 us when it never does
let index = 0
foreach output <<outputs>>
  let io = i(vm$output)
  let below = time * (io lt 0.9 * {$base}.target[index])
  let after_ramp = (vecmax(below) - $ramp) * 1e6
  let t90_us = (after_ramp + abs(after_ramp)) / 2
  print t90_us
  let index = index + 1
end
.endc
.end
