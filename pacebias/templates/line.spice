* Line bench: largest local slope of every output over the supply range

* Supply, block and bench loads
vvdd vdd 0 dc {vdd} pwl(0 2.5 13.5m 3.85)
vrail rail 0 dc {vdd} pwl(0 2.5 13.5m 3.85)
<<dut:bias_ref>>
<<loads>>

<<nodeset>>

<<stepping>>

.control
option method=gear
op
<<running>>

* Ramp the supply slowly in a transient rather than sweep it, from 100 mV below the range
* A DC sweep of the block restarts some points from zero, where the PTAT loop rests. The ramp starts
* low so that every sample carries the same small charging current.
tran 50u 13.5m

* Slope of each output in 50 mV steps from 2.6 to 3.8 V, against the output at 3.2 V
foreach output <<outputs>>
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
