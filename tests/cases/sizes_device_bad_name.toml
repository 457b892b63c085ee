# Transistor name that cannot be a SPICE name

[cell]
name = "ptat_core"
ip_na = 100.0

[mos.mn_1]
device = "nfet_g5v0d10v5"
w = 4.0
l = 4.0
units = 1

[res.rb]
device = "res_xhigh_po"
w = 0.69
l = 17.7
segments = 14
dummies = 2

[layout]
pair_dummies = 1
mirror_dummies = 1
