* Stand-in for the bias reference whose outputs and core current flow through res_xhigh_po

.subckt bias_ref vdd vss out1 out2 out3 out4 out5 out6 out7 out8

* Voltages of RB, RC and the gate lines that the benches read
vrb rb vss 0.08
vrc rc vss 0.65
vpg pg vss 2.0
vng ng vss 0.7
vnc nc vss 1.0
vpc pc vss 1.7
ve e vss 0.65
vcp cp vss 1.9
vsum sum vss 1.0

* Core current from the rail through two segments
xcore1 vdd core vss sky130_fd_pr__res_xhigh_po_0p35 l=19.67
xcore2 core vss vss sky130_fd_pr__res_xhigh_po_0p35 l=19.67

* A sense segment at 29 mV, about 200 nA at tt, whose current every output copies
vset set vss 29m
xsense set sense vss sky130_fd_pr__res_xhigh_po_0p35 l=19.67
vsense sense vss 0
f1 out1 vss vsense 1
f2 out2 vss vsense 1
f3 out3 vss vsense 1
f4 out4 vss vsense 1
f5 out5 vss vsense 1
f6 out6 vss vsense 1
f7 out7 vss vsense 1
f8 out8 vss vsense 1
.ends bias_ref
