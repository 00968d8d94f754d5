# Pair at the kit's minimum finger width
kind = "pair_abba"
name = "pair_w_min"
w = 0.42
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"
