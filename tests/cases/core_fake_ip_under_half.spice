* Stand-in for the PTAT core whose IP, 22.55 nA at tt, 27 C and 3.2 V, lies just under half the IP predicted at tt

.subckt ptat_core vdd vss pg pc nc ng rb
vsg vdd pg 0.980
vpc pg pc 0.4
rnc nc vss 1meg
rng ng vss 1meg
rrb rb vss 1meg
.ends ptat_core
