# Small configuration for the results table test: two corners here and one from its included file
include = "limits.toml"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125

[[spec]]
name = "dz_gap"
figure = "pfd.dz_gap_ps"
min = 250
unit = "ps"
about = "wide dead zone less narrow dead zone"

[[spec]]
name = "slicer_duty_max"
figure = "slicer.duty_pct"
max = 51
unit = "%"

[[spec]]
name = "loop_cpu"
figure = "loop.cpu_min"
max = 30
unit = "min"
about = "CPU minutes of the loop bench at one corner"

[[spec]]
name = "jitter"
figure = "noise.jitter_fs"
max = 1500
unit = "fs"
about = "model: integrated 10 kHz to 100 MHz"
