# Specification whose limits file does not exist

[reference]
name = "bias_ref"
kit = "sky130"
limits = "signoff/absent.limits.toml"
corners = ["tt", "ss_cold", "ff_hot", "ss_cold_res_low", "ff_hot_res_high"]

# Outputs
iout_na = 200.0
outputs = 8

# Supply and temperature ranges
vdd_min = 2.6
vdd_max = 3.8
temp_min = -40.0
temp_max = 125.0

# Core current at the typical corner and the top of the supply
icore_tt_na = 700.0
