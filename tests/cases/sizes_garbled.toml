[inv_pair]
fingers = "two"
wn = 0.5
