# Pair whose B width is not a number
kind = "pair_abba"
name = "pair_w_b_garbled"
w = 2.0
w_b = "narrow"
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"
