* Ripple bench: every output with 200 mV peak to peak at 13.56 MHz on the rail

* Supply with the carrier ripple, block and bench loads
vvdd vdd 0 dc {vdd} sin({vdd} 0.1 13.56meg)
vrail rail 0 dc {vdd} sin({vdd} 0.1 13.56meg)
<<dut:bias_ref>>
<<loads>>

<<nodeset>>

<<stepping>>

.control
option method=gear

* Outputs without ripple
op
<<running>>
set base = $curplot
let steady = vector(<<count>>)
let index = 0
foreach output <<outputs>>
  let steady[index] = i(vm$output)
  let index = index + 1
end

* Carrier for 30 us, sixteen steps a cycle, and the last 5 us as the window
* The first 25 us let the mean of the gate lines settle after the ripple starts.
tran 4.6n 30u 0 4.6n
let index = 0
foreach output <<outputs>>
  meas tran swing pp i(vm$output) from=25u to=30u
  meas tran middle avg i(vm$output) from=25u to=30u
  let pp_pct = swing / middle * 100
  let shift_pct = (middle / {$base}.steady[index] - 1) * 100
  print pp_pct shift_pct
  let index = index + 1
end
.endc
.end
