# Mirror with no row
kind = "mirror_cascode"
name = "mirror_no_rows"
channel = "n"
w = 2.0
l = 0.5
rows = 0
pattern = "D R O O R D"
