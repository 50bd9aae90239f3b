# Limits for the time-step comparison tests, in the form of signoff/mixer.limits.toml
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98

[[spec]]
name = "lo_leakage"
figure = "mixer_tran.lo_leak_db"
min = 30
unit = "dB"

[[spec]]
name = "lo_leakage_mismatch"
figure = "mixer_tran.lo_leak_db"
min = 20
samples = 30
statistic = "3sigma"

[[spec]]
name = "lo_leakage_stretch"
figure = "mixer_tran.lo_leak_db"
min = 40
corners = ["tt"]
stretch = true

[[spec]]
name = "quad_voltage"
figure = "mixer_tran.quad_vmax_v"
max = 1.98  # top of the supply range

[[spec]]
name = "supply_current"
figure = "mixer_tran.idd_ma"
max = 8
corners = ["tt"]

[[bench]]
name = "mixer_tran"
deck = "benches/mixer_tran.sp"
