# Corners of a test specification
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"   # typical
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "input_noise"
figure = "noise.input_noise_uv"
max = 60
about = "a corner's keys # not read here"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "high"
cap = "high"
params = {vddio = 3.0}
