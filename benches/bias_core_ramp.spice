* Ramp bench: output of the core after a supply ramp from an all-zero state
* Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/bias_core_ramp.spice rather than this file.

* Supply, cell and bench load
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
vrail rail 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
xdut vdd 0 out bias_core
vmout lout out 0
xload lout lout rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1

.control
option method=gear

* Operating point at the corner
op
print all
let iout_na = i(vmout) * 1e9
print iout_na v(xdut.rb) v(xdut.rc)
set iout_corner = "$&iout_na"

* Ramp from an all-zero state and follow the output for 100 us after the end of the ramp
* Start from the operating point at zero supply, not with uic, because under uic ngspice takes
* the .nodeset values as the initial state. Take the time step from the length, so that the 1 ms
* ramp runs in a few thousand steps.
let coefficients = @vvdd[pwl]
let ramp = coefficients[2]
let stop = ramp + 100u
let step = stop / 5000
set ramp = "$&ramp"
set stop = "$&stop"
set step = "$&step"
tran $step $stop

* Time from the end of the ramp until the output stays above 90 %, or the whole 100 us when it never does
let io = i(vmout)
let threshold = 0.9 * $iout_corner * 1e-9
let below = time * (io lt threshold)
let after_ramp = (vecmax(below) - $ramp) * 1e6
let t90_us = (after_ramp + abs(after_ramp)) / 2
print t90_us
.endc
.end
