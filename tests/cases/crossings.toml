# The specification's crossings, beside its four corners: run one bench at a time with `make crossings`.
include = "signoff/verda.toml"

[[corner]]
name = "ss_cold_rclow"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_lowv_hot"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ss_hot_rclow"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_rchigh"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
