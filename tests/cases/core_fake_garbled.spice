* Cell file for the PTAT core whose copy device lacks its model

.subckt ptat_core vdd vss pg pc nc ng rb
vsg vdd pg 1.2
vpc pg pc 0.4
xbroken nc ng vss
rrb rb vss 1meg
.ends ptat_core
