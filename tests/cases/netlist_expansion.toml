# PTAT core with a stacked mn1 and a short resistor of another width

[cell]
name = "ptat_core"
ip_na = 100.0

[mos]
mn1 = { device = "nfet_g5v0d10v5", w = 4.0, l = 4.0, units = 2, stack = 3 }
mn2 = { device = "nfet_g5v0d10v5", w = 4.0, l = 4.0, units = 8 }
mp1 = { device = "pfet_g5v0d10v5", w = 2.0, l = 8.0, units = 2 }
mp2 = { device = "pfet_g5v0d10v5", w = 2.0, l = 8.0, units = 2 }
mp3 = { device = "pfet_g5v0d10v5", w = 2.0, l = 8.0 }
mnc1 = { device = "nfet_g5v0d10v5", w = 4.0, l = 1.0 }
mnc2 = { device = "nfet_g5v0d10v5", w = 4.0, l = 1.0 }
mpc1 = { device = "pfet_g5v0d10v5", w = 4.0, l = 1.0 }
mpc2 = { device = "pfet_g5v0d10v5", w = 4.0, l = 1.0 }
mnb = { device = "nfet_g5v0d10v5", w = 0.42, l = 20.0 }
mn3 = { device = "nfet_g5v0d10v5", w = 0.42, l = 20.0 }
mpb = { device = "pfet_g5v0d10v5", w = 0.42, l = 20.0 }
mns = { device = "nfet_g5v0d10v5", w = 0.42, l = 4.0 }
mni = { device = "nfet_g5v0d10v5", w = 0.42, l = 1.0 }
mpl = { device = "pfet_g5v0d10v5", w = 4.0, l = 0.5 }

[res]
rb = { device = "res_xhigh_po", w = 1.41, l = 12.5, segments = 12, dummies = 0 }

[layout]
pair_dummies = 0
mirror_dummies = 3
