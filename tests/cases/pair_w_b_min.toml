# Pair whose B width is the kit's minimum
kind = "pair_abba"
name = "pair_w_b_min"
w = 2.0
w_b = 0.42
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"
