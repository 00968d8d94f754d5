# One AABB row, no common centroid
kind = "pair_abba"
name = "pair_aabb_row"
w = 1.0
l = 0.15
fingers = 4
rows = 1
pattern = "D A A B B D"
