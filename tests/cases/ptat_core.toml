# Sizes of the hand-sized PTAT core of 100 nA, the input of the tests of the sizes file

[cell]
name = "ptat_core"
ip_na = 100.0

# PTAT pair
[mos.mn1]
device = "nfet_g5v0d10v5"
w = 4.0
l = 4.0
units = 1

[mos.mn2]
device = "nfet_g5v0d10v5"
w = 4.0
l = 4.0
units = 8

# PMOS mirror and the copy into the cascode bias
[mos.mp1]
device = "pfet_g5v0d10v5"
w = 2.0
l = 8.0
units = 2

[mos.mp2]
device = "pfet_g5v0d10v5"
w = 2.0
l = 8.0
units = 2

[mos.mp3]
device = "pfet_g5v0d10v5"
w = 2.0
l = 8.0
units = 1

# Loop cascodes
[mos.mnc1]
device = "nfet_g5v0d10v5"
w = 4.0
l = 1.0

[mos.mnc2]
device = "nfet_g5v0d10v5"
w = 4.0
l = 1.0

[mos.mpc1]
device = "pfet_g5v0d10v5"
w = 4.0
l = 1.0

[mos.mpc2]
device = "pfet_g5v0d10v5"
w = 4.0
l = 1.0

# Cascode bias
[mos.mnb]
device = "nfet_g5v0d10v5"
w = 0.42
l = 20.0
stack = 2

[mos.mn3]
device = "nfet_g5v0d10v5"
w = 0.42
l = 20.0
stack = 2

[mos.mpb]
device = "pfet_g5v0d10v5"
w = 0.42
l = 20.0
stack = 2

# Start-up: sense, always-on leaker and injector
[mos.mns]
device = "nfet_g5v0d10v5"
w = 0.42
l = 4.0

[mos.mpl]
device = "pfet_g5v0d10v5"
w = 4.0
l = 0.5

[mos.mni]
device = "nfet_g5v0d10v5"
w = 0.42
l = 1.0

# PTAT resistor
[res.rb]
device = "res_xhigh_po"
w = 0.35
l = 13.35
segments = 8
dummies = 2

# Dummies at each end of the matched rows
[layout]
pair_dummies = 1
mirror_dummies = 1
