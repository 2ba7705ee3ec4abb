include = "tests/cases/datasheet.limits.toml"

[[spec]]
name = "out_dc"
figure = "hd.out_dc_mv"
max = 30
unit = "mV"
corners = ["tt"]
about = "output DC common mode from vcm"

[[spec]]
name = "hd2_mode1"
figure = "hd.hd2_dbc"
max = -45
unit = "dBc"
samples = 2
corners = ["ss_cold"]
at = {mode = 1}
about = "HD2 in mode 1"

[[spec]]
name = "noise_mode1"
figure = "noise.out_uvrms"
max = 595.3
unit = "uVrms"
corners = ["tt"]
at = {mode = 1, temp = [27, 85]}
about = "noise in mode 1"

[[spec]]
name = "mode_change"
figure = "modechange.settle_us"
max = 1
unit = "us"
corners = ["tt"]
about = "settling after the mode changes"
