# NMOS mirror, one row, ratio 1:1
kind = "mirror_cascode"
name = "mirror_row"
channel = "n"
w = 2.0
l = 0.5
rows = 1
pattern = "D R O O R D"
