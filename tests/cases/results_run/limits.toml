# Included part of the small configuration
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "tank_low_edge"
figure = "tuning.fmin_ghz"
max = 7.8
unit = "GHz"
about = "lowest frequency of the lowest band over the tune window"
