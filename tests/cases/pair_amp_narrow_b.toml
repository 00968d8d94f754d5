# Pair of amp_core's size, with B 10 % narrow
kind = "pair_abba"
name = "pair_amp_narrow_b"
w = 6.0
w_b = 5.4
l = 0.25
fingers = 20
rows = 5
pattern = "D A B B A D"
