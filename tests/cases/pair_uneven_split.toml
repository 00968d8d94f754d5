# Six fingers over two rows of two units each
kind = "pair_abba"
name = "pair_uneven_split"
w = 1.0
l = 0.15
fingers = 6
rows = 2
pattern = "D A B B A D"
