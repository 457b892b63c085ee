* Stand-in for the PTAT core whose IP is just under 30 nA at tt, 27 C and 3.2 V

.subckt ptat_core vdd vss pg pc nc ng rb
vsg vdd pg 0.993
vpc pg pc 0.4
rnc nc vss 1meg
rng ng vss 1meg
rrb rb vss 1meg
.ends ptat_core
