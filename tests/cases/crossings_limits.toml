[[spec]]
name = "max_gain"
figure = "ac.gain_min_db"
min = 12
unit = "dB"

[[spec]]
name = "s11"
figure = "ac.s11_max_db"
max = -7
unit = "dB"

[[spec]]
name = "gain_range_mismatch"
figure = "ac.range_db"
min = 30
samples = 10
unit = "dB"

[[spec]]
name = "supply_power"
figure = "power.power_mw"
max = 24
unit = "mW"
corners = ["tt"]
reason = "the specification sets supply power at the typical corner only"
