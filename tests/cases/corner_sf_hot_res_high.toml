# A crossing of the sf process with the high resistors at 125 C, outside the locked corners

[[corner]]
name = "sf_hot_res_high"
process = "sf"
vdd = 2.6
temp = 125
res = "high"
cap = "high"
