# Transistor given as a number, not a table

[cell]
name = "ptat_core"
ip_na = 100.0

[res.rb]
device = "res_xhigh_po"
w = 0.69
l = 17.7
segments = 14
dummies = 2

[mos]
mn1 = 4.0

[layout]
pair_dummies = 1
mirror_dummies = 1
