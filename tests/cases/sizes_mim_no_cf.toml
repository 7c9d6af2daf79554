[mim_pair]
side = 10
