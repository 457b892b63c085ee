v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core bench: IP of the PTAT core through a cascoded PMOS copy} 0 -560 0 0 0.8 0.8 {}
T {Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/core.spice rather than this file.} 0 -500 0 0 0.3 0.3 {}
T {Supply, cell and copy} -40 -10 0 0 0.4 0.4 {}
T {For a simulation in xschem at tt only. signoff runs the plain deck, with the kit's models, the corner's parameters and the cell's netlist of its own.} 2000 -300 0 0 0.3 0.3 {}
N 0 70 0 50 {lab=vdd}
N 0 130 0 150 {lab=0}
N 120 70 120 50 {lab=vdd}
N 120 130 120 150 {lab=copy}
N 240 40 220 40 {lab=vdd}
N 240 60 220 60 {lab=0}
N 240 80 220 80 {lab=pg}
N 240 100 220 100 {lab=pc}
N 240 120 220 120 {lab=nc}
N 240 140 220 140 {lab=ng}
N 240 160 220 160 {lab=rb}
N 520 70 520 50 {lab=copy}
N 480 100 460 100 {lab=pg}
N 520 130 520 150 {lab=c1}
N 520 100 540 100 {lab=vdd}
N 700 70 700 50 {lab=c1}
N 660 100 640 100 {lab=pc}
N 700 130 700 150 {lab=c2}
N 700 100 720 100 {lab=vdd}
N 860 70 860 50 {lab=c2}
N 860 130 860 150 {lab=0}
C {vsource.sym} 0 100 0 0 {name=vvdd value="dc \{vdd\} ac 1 pwl(0 \{vdd\} 1u \{vdd\})"}
C {lab_pin.sym} 0 50 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 150 3 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 120 100 0 0 {name=vcopy value="0"}
C {lab_pin.sym} 120 50 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 150 3 0 {name=l4 sig_type=std_logic lab=copy}
C {ptat_core.sym} 320 100 0 0 {name=xdut}
C {lab_pin.sym} 220 40 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 60 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} 220 80 0 0 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 100 0 0 {name=l8 sig_type=std_logic lab=pc}
C {lab_pin.sym} 220 120 0 0 {name=l9 sig_type=std_logic lab=nc}
C {lab_pin.sym} 220 140 0 0 {name=l10 sig_type=std_logic lab=ng}
C {lab_pin.sym} 220 160 0 0 {name=l11 sig_type=std_logic lab=rb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 100 0 0 {name=copy1 L=8 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 50 1 0 {name=l12 sig_type=std_logic lab=copy}
C {lab_pin.sym} 460 100 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 150 3 0 {name=l14 sig_type=std_logic lab=c1}
C {lab_pin.sym} 540 100 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 100 0 0 {name=copy2 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 50 1 0 {name=l16 sig_type=std_logic lab=c1}
C {lab_pin.sym} 640 100 0 0 {name=l17 sig_type=std_logic lab=pc}
C {lab_pin.sym} 700 150 3 0 {name=l18 sig_type=std_logic lab=c2}
C {lab_pin.sym} 720 100 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {vsource.sym} 860 100 0 0 {name=vload value="1.0"}
C {lab_pin.sym} 860 50 1 0 {name=l20 sig_type=std_logic lab=c2}
C {lab_pin.sym} 860 150 3 0 {name=l21 sig_type=std_logic lab=0}
C {code_shown.sym} 0 500 0 0 {name=DECK only_toplevel=true value="* The loop also rests at zero current, so the operating point starts from the running state.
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
  echo \\"Error: IP is under half the IP predicted at tt at the operating point, so the loop rests at zero\\"
end
set ip_corner = \\"$&ip_na\\"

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
set ip_low = \\"$&ip_low_na\\"
set ip_high = \\"$&ip_high_na\\"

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
  echo \\"Error: the operating point at 27 C leaves the rails\\"
end
print ip_room_na
set ip_room = \\"$&ip_room_na\\"
option temp=-40
op
let ip_cold_na = i(vload) * 1e9
let outside = (v(pg) lt -0.1) + (v(pg) gt v(vdd) + 0.1) + (v(ng) lt -0.1) + (v(ng) gt v(vdd) + 0.1)
if outside gt 0
  echo \\"Error: the operating point at -40 C leaves the rails\\"
end
let drift_cold_pct = (ip_cold_na / $ip_room - 1) * 100
print ip_cold_na drift_cold_pct
option temp=125
op
let ip_hot_na = i(vload) * 1e9
let outside = (v(pg) lt -0.1) + (v(pg) gt v(vdd) + 0.1) + (v(ng) lt -0.1) + (v(ng) gt v(vdd) + 0.1)
if outside gt 0
  echo \\"Error: the operating point at 125 C leaves the rails\\"
end
let drift_hot_pct = (ip_hot_na / $ip_room - 1) * 100
print ip_hot_na drift_hot_pct
.endc"}
C {sky130_fd_pr/corner.sym} 2000 -200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 2200 -200 0 0 {name=PARAMETERS only_toplevel=true value=".param vdd=3.2"}
