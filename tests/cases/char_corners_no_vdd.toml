# Corner with no supply

[[corner]]
name = "tt"
process = "tt"
temp = 25
