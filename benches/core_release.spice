* Release bench: IP of the PTAT core after its zero state is released at a steady rail
* Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/core_release.spice rather than this file.

* Supply, cell and copy
vvdd vdd 0 {vdd}
vcopy vdd copy 0
xdut vdd 0 pg pc nc ng rb ptat_core
xcopy1 c1 pg copy vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=2
xcopy2 c2 pc c1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=1
vload c2 0 1.0

* Switches of 1 kohm hold pg at vdd and ng at vss until 1 us
vhold hold 0 pwl(0 1 1u 1 1.01u 0)
shold_pg vdd pg hold 0 hold
shold_ng ng 0 hold 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15

* The loop also rests at zero current, so the operating point starts from the running state.
* Set the PMOS lines too. With ng and nc alone, some extracted netlists of the same circuit settled
* in the false state of review finding R16, with IP at 0.05 nA and rb at 32 kV.
.nodeset v(ng)=0.73 v(nc)=1.03 v(pg)=2.18 v(pc)=1.89

.control
option method=gear

* Operating point with the switches open
alter @vhold[pwl] = [ 0 0 1u 0 ]
op
let ip_na = i(vload) * 1e9
print ip_na

* Void the run unless the loop runs at the operating point, with IP at half the prediction at tt at least
let ip_least_na = 45.324 / 2
if ip_na lt ip_least_na
  echo "Error: IP is under half the IP predicted at tt at the operating point, so the loop rests at zero"
end
set ip_running = "$&ip_na"

* Hold the zero state from the operating point of the held cell, and release it at 1 us
alter @vhold[pwl] = [ 0 1 1u 1 1.01u 0 ]
tran 20n 101u
let io = i(vload)
let ip_held_pa = io[0] * 1e12
print ip_held_pa

* Time from the release until IP stays above 90 %, or the whole 100 us when it never does
let threshold = 0.9 * $ip_running * 1e-9
let below = time * (io lt threshold)
let after_release = (vecmax(below) - 1u) * 1e6
let release_us = (after_release + abs(after_release)) / 2
print release_us
.endc
.end
