* Output resistance bench: every output at 10 Hz with the bench load

* Supply, block and bench loads
vvdd vdd 0 dc {vdd}
vrail rail 0 dc {vdd}
<<dut:bias_ref>>
<<loads>>

.nodeset v(xdut.ng)=<<node:ng>> v(xdut.nc)=<<node:nc>> v(xdut.pg)=<<node:pg>> v(xdut.pc)=<<node:pc>>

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
