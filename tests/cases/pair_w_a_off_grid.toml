# Pair whose A width is off the 5 nm grid
kind = "pair_abba"
name = "pair_w_a_off_grid"
w = 2.0
w_a = 1.802
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"
