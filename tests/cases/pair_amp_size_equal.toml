# Pair of amp_core's size, with both device widths given equal to w
kind = "pair_abba"
name = "pair_amp_size_equal"
w = 6.0
w_a = 6.0
w_b = 6.0
l = 0.25
fingers = 20
rows = 5
pattern = "D A B B A D"
