kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "f3db"
figure = "ac.f3db_mhz"
min = 37.6
max = 42.4
unit = "MHz"
about = "-3 dB frequency after trim"

[[spec]]
name = "hd3_stretch"
figure = "hd.hd3_dbc"
max = -45
unit = "dBc"
stretch = true
about = "stretch goal for HD3"

[[spec]]
name = "hd2"
figure = "hd.hd2_dbc"
max = -45
unit = "dBc"
samples = 2
corners = ["tt", "ss_cold"]
about = "HD2, worst of the mismatch samples"

[[spec]]
name = "noise"
figure = "noise.out_uvrms"
max = 450
unit = "uVrms"
corners = ["tt"]
at = {temp = [27, 85]}
about = "output noise"

[[spec]]
name = "model_hd3"
figure = "model.hd3_error_db"
max = 3
unit = "dB"
corners = ["tt"]
about = "model HD3 against transistor HD3"
