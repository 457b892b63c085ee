* Stand-in for the PTAT core that stays off for 20 us after the end of the supply ramp

.subckt ptat_core vdd vss pg pc nc ng rb
vsg vdd pg dc 1.2 pwl(0 0 21u 0 21.01u 1.2)
vpc pg pc 0.4
rnc nc vss 1meg
rng ng vss 1meg
rrb rb vss 1meg
.ends ptat_core
