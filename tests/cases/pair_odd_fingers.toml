# Five fingers of each device
kind = "pair_abba"
name = "pair_odd_fingers"
w = 1.0
l = 0.15
fingers = 5
rows = 1
pattern = "D A B B A D"
