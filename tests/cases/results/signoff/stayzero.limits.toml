# Test configuration for tools/results.py: the locked part

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.7
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.9
temp    = 125

[[spec]]
name      = "offset_after_az"
figure    = "hold.offset_uv"
min       = -50
max       = 50
unit      = "uV"
about     = "Offset after auto-zero, 3 sigma"
samples   = 10
statistic = "3sigma"
at        = {vin = [0.005, 0.07]}

[[spec]]
name   = "pm_signal"
figure = "loop_signal.pm_deg"
min    = 50
unit   = "deg"
about  = "Phase margin, signal loop"
