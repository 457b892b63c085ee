* Mismatch bench: pair error of outputs 1 and 8 in one mismatch sample

* Supply, block and bench loads
vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vdd}
<<dut:bias_ref>>
<<loads>>

.nodeset v(xdut.ng)=<<node:ng>> v(xdut.nc)=<<node:nc>> v(xdut.pg)=<<node:pg>> v(xdut.pc)=<<node:pc>>

.control
op
<<running>>

* Difference of outputs 1 and 8 against their mean
let iout_na = i(vm1) * 1e9
print iout_na
let iout_na = i(vm8) * 1e9
print iout_na
let pair_error_pct = (i(vm1) - i(vm8)) / (i(vm1) + i(vm8)) * 200
print pair_error_pct
.endc
.end
