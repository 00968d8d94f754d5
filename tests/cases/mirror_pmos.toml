# PMOS mirror, two rows, ratio 1:1
kind = "mirror_cascode"
name = "mirror_pmos"
channel = "p"
w = 2.0
l = 0.5
rows = 2
pattern = "D R O O R D"
