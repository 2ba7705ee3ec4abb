# DC checks of the OTAs, on the sign-off configuration's cells and corners
include = "signoff/bessel.toml"

[[bench]]
name = "ota_sign"
deck = "tests/cases/ota_sign.sp"

[[bench]]
name = "ota_balance"
deck = "tests/cases/ota_balance.sp"
