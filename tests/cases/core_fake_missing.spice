* Cell file that defines no PTAT core

.subckt other_cell a b
r1 a b 1k
.ends other_cell
