# Corner on a process that no kit has

[[corner]]
name = "tt"
process = "nokit"
vdd = 1.80
temp = 25
