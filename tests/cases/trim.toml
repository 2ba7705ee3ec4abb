# The ac bench beside one trim code per run, at the crossing corners
include = "signoff/crossings.toml"

[[bench]]
name = "ac_code"
deck = "tests/cases/ac_code.sp"
