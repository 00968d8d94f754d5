# Mirror at the kit's minimum finger width
kind = "mirror_cascode"
name = "mirror_w_min"
channel = "n"
w = 0.42
l = 0.5
rows = 1
pattern = "D R O O R D"
