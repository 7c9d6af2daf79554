[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
