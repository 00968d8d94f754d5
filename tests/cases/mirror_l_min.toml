# PMOS mirror at the kit's minimum gate length
kind = "mirror_cascode"
name = "mirror_l_min"
channel = "p"
w = 2.0
l = 0.15
rows = 1
pattern = "D R O O R D"
