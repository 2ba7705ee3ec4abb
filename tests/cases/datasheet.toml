include = "tests/cases/datasheet.limits.toml"

[[spec]]
name = "out_dc"
figure = "hd.out_dc_mv"
max = 30
unit = "mV"
corners = ["tt"]
about = "output DC common mode from vcm"
