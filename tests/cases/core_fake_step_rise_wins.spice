* Stand-in for the PTAT core whose rail steps each give a large excursion and then a smaller one of the other sense

.subckt ptat_core vdd vss pg pc nc ng rb
vsg vdd pg dc 1.2 pwl(0 1.2 6u 1.2 6.1u 1.25 7u 1.25 7.1u 1.2 10u 1.2 10.1u 1.19 12u 1.19 12.1u 1.2 56u 1.2 56.1u 1.15 57u 1.15 57.1u 1.2 60u 1.2 60.1u 1.21 62u 1.21 62.1u 1.2)
vpc pg pc 0.4
rnc nc vss 1meg
rng ng vss 1meg
rrb rb vss 1meg
.ends ptat_core
