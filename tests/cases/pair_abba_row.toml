# One ABBA row, common centroid
kind = "pair_abba"
name = "pair_abba_row"
w = 1.0
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"
