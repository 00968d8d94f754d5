# Pair 5 nm under the kit's minimum gate length
kind = "pair_abba"
name = "pair_l_under"
w = 1.0
l = 0.145
fingers = 4
rows = 1
pattern = "D A B B A D"
