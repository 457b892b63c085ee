* Core bench: IP of the PTAT core through a cascoded PMOS copy
* Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/core.spice rather than this file.

* Supply, cell and copy
vvdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 1u {vdd})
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

* Integrate with Gear's method. With the trapezoidal rule the load current of the copy rang from point
* to point in a test with an ideal stand-in for the cell.
option method=gear

* Operating point at the corner
op
let ip_na = i(vload) * 1e9
let icore_na = (-i(vvdd) - i(vcopy)) * 1e9

* IP against the sizing's prediction at tt, which the row core_ip judges at tt only
let ip_error_pct = (ip_na / 45.324 - 1) * 100
print ip_na icore_na ip_error_pct

* Void the run unless the loop runs at the operating point, with IP at half the prediction at tt at least
let ip_least_na = 45.324 / 2
if ip_na lt ip_least_na
  echo "Error: IP is under half the IP predicted at tt at the operating point, so the loop rests at zero"
end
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
set ip_low = "$&ip_low_na"
set ip_high = "$&ip_high_na"

* Supply transfer to IP at 10 Hz and 100 kHz
ac lin 1 10 10
let transfer_10hz_pct_per_v = abs(i(vload)) / ($ip_corner * 1e-9) * 100
print transfer_10hz_pct_per_v
ac lin 1 100k 100k
let transfer_100khz_pct_per_v = abs(i(vload)) / ($ip_corner * 1e-9) * 100
print transfer_100khz_pct_per_v

* Rail step from 2.6 V to 3.8 V in 1 us at 5 us, and back at 55 us
* Each excursion is taken against IP of the line ramp at the level that the step ends on.
alter @vvdd[pwl] = [ 0 2.6 5u 2.6 6u 3.8 55u 3.8 56u 2.6 ]
tran 10n 105u
let io = i(vload) * 1e9
let up = (time ge 5u) * (time lt 55u)
let down = time ge 55u
let error_up = up * (io / $ip_high - 1) * 100
let error_down = down * (io / $ip_low - 1) * 100
let up_wins = abs(vecmax(error_up)) ge abs(vecmin(error_up))
let step_up_pct = up_wins * vecmax(error_up) + (1 - up_wins) * vecmin(error_up)
let down_wins = abs(vecmax(error_down)) ge abs(vecmin(error_down))
let step_down_pct = down_wins * vecmax(error_down) + (1 - down_wins) * vecmin(error_down)
let outside_up = (vecmax(time * up * (abs(error_up) gt 2)) - 5u) * 1e6
let outside_down = (vecmax(time * down * (abs(error_down) gt 2)) - 55u) * 1e6
let step_up_settle_us = (outside_up + abs(outside_up)) / 2
let step_down_settle_us = (outside_down + abs(outside_down)) / 2
print step_up_pct step_up_settle_us step_down_pct step_down_settle_us

* Temperature at the process and supply of the corner
* Step gmin in a hundred steps. With the default ten the point at 27 C at ss_cold settled with pg at
* -0.55 V and IP at 16.6 uA. Void the run if a point still leaves the rails.
option gminsteps=100
option temp=27
op
let ip_room_na = i(vload) * 1e9
let outside = (v(pg) lt -0.1) + (v(pg) gt v(vdd) + 0.1) + (v(ng) lt -0.1) + (v(ng) gt v(vdd) + 0.1)
if outside gt 0
  echo "Error: the operating point at 27 C leaves the rails"
end
print ip_room_na
set ip_room = "$&ip_room_na"
option temp=-40
op
let ip_cold_na = i(vload) * 1e9
let outside = (v(pg) lt -0.1) + (v(pg) gt v(vdd) + 0.1) + (v(ng) lt -0.1) + (v(ng) gt v(vdd) + 0.1)
if outside gt 0
  echo "Error: the operating point at -40 C leaves the rails"
end
let drift_cold_pct = (ip_cold_na / $ip_room - 1) * 100
print ip_cold_na drift_cold_pct
option temp=125
op
let ip_hot_na = i(vload) * 1e9
let outside = (v(pg) lt -0.1) + (v(pg) gt v(vdd) + 0.1) + (v(ng) lt -0.1) + (v(ng) gt v(vdd) + 0.1)
if outside gt 0
  echo "Error: the operating point at 125 C leaves the rails"
end
let drift_hot_pct = (ip_hot_na / $ip_room - 1) * 100
print ip_hot_na drift_hot_pct
.endc
.end
