# Supply written as a bare word

[[corner]]
name = "tt"
process = "tt"
vdd = high
temp = 25
