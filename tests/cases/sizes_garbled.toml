# Transistor width without a value

[cell]
name = "ptat_core"
ip_na = 100.0

[mos.mn1]
device = "nfet_g5v0d10v5"
w =
l = 4.0

[layout]
pair_dummies = 1
mirror_dummies = 1
