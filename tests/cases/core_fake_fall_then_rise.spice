* Stand-in for the PTAT core whose IP falls by a little up to 3.2 V and rises steeply above it

.subckt ptat_core vdd vss pg pc nc ng rb
bsg vdd pg v = 1.2 - 0.01 * min(v(vdd, vss) - 2.6, 0.6) + 0.05 * max(v(vdd, vss) - 3.2, 0)
vpc pg pc 0.4
rnc nc vss 1meg
rng ng vss 1meg
rrb rb vss 1meg
.ends ptat_core
