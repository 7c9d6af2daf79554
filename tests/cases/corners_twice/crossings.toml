[[corner]]
name = "tt"
process = "tt"
vdd = 1.32
temp = 85
