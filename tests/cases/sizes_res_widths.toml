# One resistor at each generator width, and integer sizes

[cell]
name = "ptat_core"
ip_na = 100

[mos.mn1]
device = "nfet_g5v0d10v5"
w = 4
l = 4

[res.r1]
device = "res_xhigh_po"
w = 0.35
l = 10.0
segments = 1
dummies = 0

[res.r2]
device = "res_xhigh_po"
w = 0.69
l = 10.0
segments = 1
dummies = 0

[res.r3]
device = "res_xhigh_po"
w = 1.41
l = 10.0
segments = 1
dummies = 0

[res.r4]
device = "res_xhigh_po"
w = 2.85
l = 10.0
segments = 1
dummies = 0

[res.r5]
device = "res_xhigh_po"
w = 5.73
l = 10.0
segments = 1
dummies = 0

[layout]
pair_dummies = 0
mirror_dummies = 0
