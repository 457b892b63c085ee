* Mismatch bench: pair error of outputs 1 and 8 in one mismatch sample

* Supply, block and bench loads
vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vdd}
<<dut:bias_ref>>
<<loads>>

.nodeset v(xdut.ng)=<<node:ng>> v(xdut.nc)=<<node:nc>> v(xdut.pg)=<<rail:pg>> v(xdut.pc)=<<rail:pc>>
+ v(xdut.e)=<<node:e>> v(xdut.rc)=<<node:rc>> v(xdut.cp)=<<rail:cp>> v(xdut.sum)=<<node:sum>>

* Step the sources, not gmin, where Newton's method alone does not converge
* Under the compatibility mode hsa, gmin stepping took the extracted block at ss_cold and 2.6 V to a
* false state with rc at 13 kV. Source stepping follows the supply up from zero, as the block does.
.option gminsteps=0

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
