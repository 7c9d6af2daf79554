[inv_pair]
wn = 0.5
wp = 1.0
