# A corner name without quotes
[[corner]]
name = tt
process = "tt"
vdd = 1.2
temp = 27
