* Output resistance bench: every output at 10 Hz with the bench load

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

* Drive every output's meter with 1 V at 10 Hz, in series with its load
* The current that flows is 1 V over the output resistance and the load's, and the load's, near
* 1/gm of a diode at 200 nA, is under 1 Mohm, which the figure leaves in. An output's current from
* the other meters, through the gate line, is under 0.2 % of its own.
* Reset the circuit first. An AC analysis after the operating point above started from that solution,
* and at ss_cold and 2.6 V fell through to ngspice's transient operating point, which gave 2.3 Gohm
* against 42.8 Gohm from a fresh start.
reset
foreach output <<outputs>>
  alter @vm{$output}[acmag] = 1
end
ac lin 1 10 10
foreach output <<outputs>>
  let rout_gohm = 1 / abs(i(vm$output)) / 1e9
  print rout_gohm
end
.endc
.end
