* DC bench: every output and the core current of the bias reference

* Supply, block and bench loads
vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vdd}
<<dut:bias_ref>>
<<loads>>

<<nodeset>>

<<stepping>>

.control
op
<<running>>

* Core current into vdd, which carries none of the output current
let icore_na = -i(vvdd) * 1e9
print icore_na

* Every output
foreach output <<outputs>>
  let iout_na = i(vm$output) * 1e9
  print iout_na
end
.endc
.end
