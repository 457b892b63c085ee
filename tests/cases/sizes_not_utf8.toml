# Text that is not UTF-8

[cell]
name = "ptatécore"
ip_na = 100.0
