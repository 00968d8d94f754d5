# Two rows of two ABBA groups at a wide finger
kind = "pair_abba"
name = "pair_wide"
w = 5.0
l = 0.15
fingers = 16
rows = 2
pattern = "D A B B A A B B A D"
