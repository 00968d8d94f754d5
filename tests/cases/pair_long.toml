# Three rows of long gates at a narrow width
kind = "pair_abba"
name = "pair_long"
w = 0.68
l = 0.5
fingers = 12
rows = 3
pattern = "D A B B A D"
