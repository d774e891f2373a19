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

# each drawn block's own bench, on the macro's netlists
[[bench]]
name = "gc_gm"
deck = "benches/gc_gm.sp"

[[bench]]
name = "term_g_r"
deck = "benches/term_g_r.sp"

[[bench]]
name = "term_d_r"
deck = "benches/term_d_r.sp"

[[bench]]
name = "trim_g_c"
deck = "benches/trim_g_c.sp"

[[bench]]
name = "trim_d_c"
deck = "benches/trim_d_c.sp"

[[bench]]
name = "decap_z"
deck = "benches/decap_z.sp"
