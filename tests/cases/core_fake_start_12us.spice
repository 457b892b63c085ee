* Stand-in for the PTAT core that starts 11 us after the end of a 1 us ramp or a release at 1 us

.subckt ptat_core vdd vss pg pc nc ng rb
vsg vdd pg dc 1.2 pwl(0 0 12u 0 12.01u 1.2)
vpc pg pc 0.4
rnc nc vss 1meg
rng ng vss 1meg
rrb rb vss 1meg
.ends ptat_core
