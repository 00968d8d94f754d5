# Pair whose A is wider than w and its dummies
kind = "pair_abba"
name = "pair_wide_a"
w = 2.0
w_a = 3.0
l = 0.15
fingers = 8
rows = 2
pattern = "D A B B A D"
