include = "tests/cases/crossings_limits.toml"

[[spec]]
name = "headroom_low_supply_hot"
figure = "op.sat_margin_min_mv"
min = 50
unit = "mV"
corners = ["ff_hot"]
at = {vdd = 1.08, vddd = 1.08}
reason = "the fast, hot corner with the low supply has the least headroom"
