# Specification cut off in the middle of a line

[reference]
name = "bias_ref"
kit = "sky130"
limits = "signoff/bias_ref.limits.toml"
corners = ["tt", "ss_cold", "ff_ho