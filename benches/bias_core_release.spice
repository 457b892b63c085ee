* Release bench: output of the core after the PTAT loop's zero state is released at a steady rail
* Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/bias_core_release.spice rather than this file.

* Supply, cell and bench load
vvdd vdd 0 {vdd}
vrail rail 0 {vdd}
xdut vdd 0 out bias_core
vmout lout out 0
xload lout lout rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1

* Switches of 1 kohm hold pg at vdd and ng at vss until 1 us
vhold hold 0 pwl(0 1 1u 1 1.01u 0)
shold_pg vdd xdut.pg hold 0 hold
shold_ng xdut.ng 0 hold 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
option method=gear

* Operating point with the switches open
alter @vhold[pwl] = [ 0 0 1u 0 ]
op
print all
let iout_na = i(vmout) * 1e9
print iout_na v(xdut.rb) v(xdut.rc)
set iout_running = "$&iout_na"

* Hold the zero state, and release it at 1 us
alter @vhold[pwl] = [ 0 1 1u 1 1.01u 0 ]
tran 20n 101u
let io = i(vmout)
let iout_held_pa = io[0] * 1e12
print iout_held_pa

* Time from the release until the output stays above 90 %, or the whole 100 us when it never does
let threshold = 0.9 * $iout_running * 1e-9
let below = time * (io lt threshold)
let after_release = (vecmax(below) - 1u) * 1e6
let release_us = (after_release + abs(after_release)) / 2
print release_us
.endc
.end
