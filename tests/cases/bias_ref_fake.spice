* Stand-in for the bias reference with outputs set by parameters

.subckt bias_ref vdd vss out1 out2 out3 out4 out5 out6 out7 out8

* Core current, and the voltages of RB, RC and the gate lines that the benches read
* With rest_at_op at 1, RB rests at zero at an operating point and runs in a transient.
rcore vdd vss {core_kohm * 1k}
brb rb vss v = {rb_v} * (time > 0 ? 1 : 1 - rest_at_op)
* From false_from_c up, rc lies above the rail at an operating point, and in a transient too when
* false_stays is 1
brc rc vss v = {rc_v} * (1 + 20 * (temper >= false_from_c ? 1 : 0) * (time > 0 ? false_stays : 1))
vpg pg vss {pg_v}
vng ng vss 0.7
vnc nc vss 1.0
vpc pc vss 1.9
ve e vss 0.65
vcp cp vss 2.1
vsum sum vss 1.0

* Outputs switch on at start_us in a transient, and are on at the operating point
von on vss dc 1 pwl(0 0 {start_us * 1u} 0 {start_us * 1u + 1n} 1)

* Outputs with a slope over the supply that changes at knee_v, a drift over temperature and a ripple
.func shape(supply) {(1 + slope_pct_per_v / 100 * (supply - 3.2) + (supply > knee_v ? 1 : 0)
+ * (knee_pct_per_v - slope_pct_per_v) / 100 * (supply - knee_v)) * (1 + drift_per_c * (temper - 27))
+ * (1 + ripple_pp_pct / 200 * sin(2 * pi * 13.56meg * time))}
b1 out1 vss i = {first_na} * 1n * v(on) * shape(v(vdd))
b2 out2 vss i = {iout_na} * 1n * v(on) * shape(v(vdd))
b3 out3 vss i = {iout_na} * 1n * v(on) * shape(v(vdd))
b4 out4 vss i = {iout_na} * 1n * v(on) * shape(v(vdd))
b5 out5 vss i = {iout_na} * 1n * v(on) * shape(v(vdd))
b6 out6 vss i = {iout_na} * 1n * v(on) * shape(v(vdd))
b7 out7 vss i = {iout_na} * 1n * v(on) * shape(v(vdd))
b8 out8 vss i = {last_na} * 1n * v(on) * shape(v(vdd))
r1 out1 vss {rout_gohm * 1g}
r2 out2 vss {rout_gohm * 1g}
r3 out3 vss {rout_gohm * 1g}
r4 out4 vss {rout_gohm * 1g}
r5 out5 vss {rout_gohm * 1g}
r6 out6 vss {rout_gohm * 1g}
r7 out7 vss {rout_gohm * 1g}
r8 out8 vss {rout_gohm * 1g}
.ends bias_ref
