# Pair whose B width is off the 5 nm grid
kind = "pair_abba"
name = "pair_w_b_off_grid"
w = 2.0
w_b = 1.807
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"
