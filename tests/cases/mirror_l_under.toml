# Mirror one grid step under the kit's minimum gate length
kind = "mirror_cascode"
name = "mirror_l_under"
channel = "p"
w = 2.0
l = 0.145
rows = 1
pattern = "D R O O R D"
