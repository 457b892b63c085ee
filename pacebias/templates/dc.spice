* DC bench: every output and the core current of the bias reference

* Supply, block and bench loads
vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vdd}
<<dut:bias_ref>>
<<loads>>

* The PTAT loop also rests at zero current, so the operating point starts from the running state.
* Set the CTAT branch too, and the PMOS-side nets below the rail. With the PTAT core's four nets at
* their values of tt and 3.2 V, the extracted block at ss_cold and 2.6 V settled with rc at 13 kV.
.nodeset v(xdut.ng)=<<node:ng>> v(xdut.nc)=<<node:nc>> v(xdut.pg)=<<rail:pg>> v(xdut.pc)=<<rail:pc>>
+ v(xdut.e)=<<node:e>> v(xdut.rc)=<<node:rc>> v(xdut.cp)=<<rail:cp>> v(xdut.sum)=<<node:sum>>

* Step the sources, not gmin, where Newton's method alone does not converge
* Under the compatibility mode hsa, gmin stepping took the extracted block at ss_cold and 2.6 V to a
* false state with rc at 13 kV. Source stepping follows the supply up from zero, as the block does.
.option gminsteps=0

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
