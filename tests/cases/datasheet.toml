# Benches for the datasheet's curves beside the sign-off rows: run one bench at a time with `make datasheet-plots`.
include = "signoff/verda.toml"

[[bench]]
name = "nrz"
deck = "benches/nrz.sp"
post = "python3 -m verda.nrz"
