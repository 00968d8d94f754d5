# Pair whose B width is 5 nm under the kit's minimum
kind = "pair_abba"
name = "pair_w_b_under"
w = 2.0
w_b = 0.415
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"
