include = "limits.toml"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.98
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.62
temp = -20
