[inv_pair
fingers = 2
