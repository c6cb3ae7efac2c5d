# Corner with a negative supply

[[corner]]
name = "tt"
process = "tt"
vdd = -1.80
temp = 25
