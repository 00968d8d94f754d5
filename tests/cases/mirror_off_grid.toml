# Mirror with a gate length off the 5 nm grid
kind = "mirror_cascode"
name = "mirror_off_grid"
channel = "n"
w = 2.0
l = 0.502
rows = 1
pattern = "D R O O R D"
