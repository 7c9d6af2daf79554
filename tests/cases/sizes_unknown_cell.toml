[nand_pair]
fingers = 2
