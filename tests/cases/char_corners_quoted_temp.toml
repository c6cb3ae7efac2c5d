# Temperature written as a quoted word

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = "hot"
