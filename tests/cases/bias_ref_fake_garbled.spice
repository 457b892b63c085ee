* Cell file for the bias reference whose output device lacks its model

.subckt bias_ref vdd vss out1 out2 out3 out4 out5 out6 out7 out8
rcore vdd vss 6meg
xbroken out1 vdd vss
.ends bias_ref
