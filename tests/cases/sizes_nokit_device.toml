# Transistor of a device that the kit lacks

[cell]
name = "ptat_core"
ip_na = 100.0

[mos.mn1]
device = "nokit_fet"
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
