# Pair at the kit's minimum gate length
kind = "pair_abba"
name = "pair_l_min"
w = 1.0
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"
