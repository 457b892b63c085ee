# Every value at its lower limit

[cell]
name = "ptat_core"
ip_na = 0.001

[mos.mn1]
device = "pfet_g5v0d10v5"
w = 0.42
l = 0.5
units = 1
stack = 1

[res.rb]
device = "res_xhigh_po"
w = 0.35
l = 0.5
segments = 1
dummies = 0

[layout]
pair_dummies = 0
mirror_dummies = 0
