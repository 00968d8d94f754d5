# Pair with a width off the 5 nm grid
kind = "pair_abba"
name = "pair_off_grid"
w = 1.002
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"
