* Core bench: IP of the PTAT core through a cascoded PMOS copy

* Supply, cell and copy
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcopy vdd copy 0
xdut vdd 0 pg pc nc ng ptat_core
xcopy1 c1 pg copy vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=2
xcopy2 c2 pc c1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=1
vload c2 0 1.0

* The loop also rests at zero current, so the operating point starts from the running state
.nodeset v(ng)=0.8 v(nc)=1.05

.control

* Integrate with Gear's method. With the trapezoidal rule the load current of the copy rang from point
* to point in a test with an ideal stand-in for the cell.
option method=gear

* Operating point at the corner
op
let ip_na = i(vload) * 1e9
let icore_na = (-i(vvdd) - i(vcopy)) * 1e9
let vdd_corner = v(vdd)
print ip_na icore_na

* Void the run unless the loop runs at the operating point
if ip_na lt 30
  echo "Error: IP is under 30 nA at the operating point, so the loop rests at zero"
end
set supply = "$&vdd_corner"
set ip_corner = "$&ip_na"

* Line, 2.6 V to 3.8 V in 50 mV steps
* Ramp the supply slowly in a transient rather than sweep it. A DC sweep of this loop restarts some
* points from zero, where the loop rests, or from a state with the PMOS gate line below ground.
* The ramp starts 100 mV low, so that every sample carries the same small charging current.
alter @vvdd[pwl] = [ 0 2.5 13.5m 3.85 ]
tran 50u 13.5m
linearize i(vload)
let ip = vector(25)
let index = 0
repeat 25
  let ip[index] = i(vload)[20 + 10 * index]
  let index = index + 1
end
let ip_low_na = ip[0] * 1e9
let ip_mid_na = ip[12] * 1e9
let ip_high_na = ip[24] * 1e9
let step = (ip[1,24] - ip[0,23]) / 0.05 / ip[12] * 100
let rising = vecmax(step)
let falling = vecmin(step)
let rising_wins = abs(rising) ge abs(falling)
let slope_pct_per_v = rising_wins * rising + (1 - rising_wins) * falling
print ip_low_na ip_mid_na ip_high_na slope_pct_per_v

* Start-up after a 1 us ramp from an all-zero state
alter @vvdd[pwl] = [ 0 0 1u $supply ]
tran 10n 51u uic
let io = i(vload)
let threshold = 0.9 * $ip_corner * 1e-9
let below = time * (io lt threshold)
let after_ramp = (vecmax(below) - 1e-6) * 1e6
let t90_us = (after_ramp + abs(after_ramp)) / 2
print t90_us

* Temperature at the process and supply of the corner
option temp=27
op
let ip_room_na = i(vload) * 1e9
print ip_room_na
set ip_room = "$&ip_room_na"
option temp=-40
op
let ip_cold_na = i(vload) * 1e9
let drift_cold_pct = (ip_cold_na / $ip_room - 1) * 100
print ip_cold_na drift_cold_pct
option temp=125
op
let ip_hot_na = i(vload) * 1e9
let drift_hot_pct = (ip_hot_na / $ip_room - 1) * 100
print ip_hot_na drift_hot_pct
.endc
.end
