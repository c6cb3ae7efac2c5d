# Supply written as a quoted word

[[corner]]
name = "tt"
process = "tt"
vdd = "high"
temp = 25
