# Corner that gives its supply twice

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25
vdd = 1.60
