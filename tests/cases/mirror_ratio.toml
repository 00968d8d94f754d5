# NMOS mirror, ratio 1:2 with unequal unit counts
kind = "mirror_cascode"
name = "mirror_ratio"
channel = "n"
w = 2.0
l = 0.5
rows = 1
pattern = "D O R O D"
