# A corner that gives its supply twice
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
vdd = 1.26
temp = 27
