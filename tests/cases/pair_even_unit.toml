# Two fingers in each unit
kind = "pair_abba"
name = "pair_even_unit"
w = 1.0
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"
