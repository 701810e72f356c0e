# A specification without corners
kind = "analog"

[[spec]]
name = "input_noise"
figure = "noise.input_noise_uv"
max = 60
