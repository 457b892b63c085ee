* Start-up bench: every output after a supply ramp from an all-zero state

* Supply, block and bench loads
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
vrail rail 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
<<dut:bias_ref>>
<<loads>>

* Pull on the gate line of the PTAT core, in the search for the target only
ikick xdut.pg 0 dc 0 pwl(0 0 1 0)

<<nodeset>>

<<stepping>>

.control
option method=gear

* Operating point at the corner, the target of every output
op
set base = $curplot
let target = vector(<<count>>)
let index = 0
foreach output <<outputs>>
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
let outside = <<missed>>
if outside gt 0
  echo "Note: the operating point misses the running state, so a pull on pg starts the block"
  alter @vvdd[pwl] = [ 0 $supply 1 $supply ]
  alter @vrail[pwl] = [ 0 $supply 1 $supply ]
  alter @ikick[pwl] = [ 0 0 1u 0 2u 1u 11u 1u 12u 0 1 0 ]
  tran 100n 60u
  alter @ikick[pwl] = [ 0 0 1 0 ]
  alter @vvdd[pwl] = [ 0 0 $ramp $supply ]
  alter @vrail[pwl] = [ 0 0 $ramp $supply ]
  <<settled>>
  let last = length(time) - 1
  let index = 0
  foreach output <<outputs>>
    let {$base}.target[index] = i(vm$output)[last]
    let index = index + 1
  end
else
  <<running>>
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
