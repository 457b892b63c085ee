* Output resistance bench: every output at 10 Hz with the bench load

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

* Drive each output's meter in turn with 1 V at 10 Hz, in series with its load
* The current that flows is 1 V over the output resistance and the load's, and the load's, near
* 1/gm of a diode at 200 nA, is under 1 Mohm, which the figure leaves in.
foreach output <<outputs>>
  alter @vm{$output}[acmag] = 1
  ac lin 1 10 10
  let rout_gohm = 1 / abs(i(vm$output)) / 1e9
  print rout_gohm
  alter @vm{$output}[acmag] = 0
end
.endc
.end
