# Corner with a zero supply

[[corner]]
name = "tt"
process = "tt"
vdd = 0.0
temp = 25
