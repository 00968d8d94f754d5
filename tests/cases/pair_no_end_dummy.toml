# Row without a dummy at its left end
kind = "pair_abba"
name = "pair_no_end_dummy"
w = 1.0
l = 0.15
fingers = 4
rows = 1
pattern = "A B B A D"
