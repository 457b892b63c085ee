* Stand-in for the PTAT core whose PMOS gate line lies below ground at every operating point

.subckt ptat_core vdd vss pg pc nc ng rb
vsg vdd pg 3.8
vpc pg pc 0.4
rnc nc vss 1meg
rng ng vss 1meg
rrb rb vss 1meg
.ends ptat_core
