# NMOS mirror, ratio 1:4, two rows
kind = "mirror_cascode"
name = "mirror_ratio_four"
channel = "n"
w = 1.0
l = 0.5
rows = 2
pattern = "D O O R O O D"
