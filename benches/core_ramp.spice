* Ramp bench: IP of the PTAT core after a supply ramp from an all-zero state
* Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/core_ramp.spice rather than this file.

* Supply, cell and copy
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
vcopy vdd copy 0
xdut vdd 0 pg pc nc ng rb ptat_core
xcopy1 c1 pg copy vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=2
xcopy2 c2 pc c1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=1
vload c2 0 1.0

* The loop also rests at zero current, so the operating point starts from the running state.
* Set the PMOS lines too. With ng and nc alone, some extracted netlists of the same circuit settled
* in the false state of review finding R16, with IP at 0.05 nA and rb at 32 kV.
.nodeset v(ng)=0.73 v(nc)=1.03 v(pg)=2.18 v(pc)=1.89

.control
option method=gear

* Operating point at the corner
op
let ip_na = i(vload) * 1e9
print ip_na

* Void the run unless the loop runs at the operating point, with IP at half the prediction at tt at least
let ip_least_na = 45.324 / 2
if ip_na lt ip_least_na
  echo "Error: IP is under half the IP predicted at tt at the operating point, so the loop rests at zero"
end
set ip_corner = "$&ip_na"

* Ramp from an all-zero state and follow IP for 50 us after the end of the ramp
* Start from the operating point at zero supply, not with uic, because under uic ngspice takes
* the .nodeset values as the initial state. Take the time step from the length, so that the 1 ms
* ramp runs in a few thousand steps.
let coefficients = @vvdd[pwl]
let ramp = coefficients[2]
let stop = ramp + 50u
let step = stop / 5000
set ramp = "$&ramp"
set stop = "$&stop"
set step = "$&step"
tran $step $stop

* Time from the end of the ramp until IP stays above 90 %, or the whole 50 us when it never does
let io = i(vload)
let threshold = 0.9 * $ip_corner * 1e-9
let below = time * (io lt threshold)
let after_ramp = (vecmax(below) - $ramp) * 1e6
let t90_us = (after_ramp + abs(after_ramp)) / 2
print t90_us
.endc
.end
