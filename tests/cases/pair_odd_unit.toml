# Three fingers in each unit
kind = "pair_abba"
name = "pair_odd_unit"
w = 1.0
l = 0.15
fingers = 6
rows = 1
pattern = "D A B B A D"
