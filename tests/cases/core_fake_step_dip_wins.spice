* Stand-in for the PTAT core whose rail steps each give a small excursion and then a larger one of the other sense

.subckt ptat_core vdd vss pg pc nc ng rb
vsg vdd pg dc 1.2 pwl(0 1.2 6u 1.2 6.1u 1.21 7u 1.21 7.1u 1.2 10u 1.2 10.1u 1.15 12u 1.15 12.1u 1.2 56u 1.2 56.1u 1.19 57u 1.19 57.1u 1.2 60u 1.2 60.1u 1.25 62u 1.25 62.1u 1.2)
vpc pg pc 0.4
rnc nc vss 1meg
rng ng vss 1meg
rrb rb vss 1meg
.ends ptat_core
