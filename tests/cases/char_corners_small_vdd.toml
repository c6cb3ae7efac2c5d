# Corner with a supply just above zero

[[corner]]
name = "tt"
process = "tt"
vdd = 0.001
temp = 25
