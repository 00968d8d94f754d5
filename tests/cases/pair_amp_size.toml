# Pair of amp_core's size, one width
kind = "pair_abba"
name = "pair_amp_size"
w = 6.0
l = 0.25
fingers = 20
rows = 5
pattern = "D A B B A D"
