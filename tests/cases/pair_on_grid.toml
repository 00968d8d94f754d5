# Pair sized on the 5 nm grid
kind = "pair_abba"
name = "pair_on_grid"
w = 1.005
l = 0.155
fingers = 4
rows = 1
pattern = "D A B B A D"
