# Mirror row, ratio 1:2, with R off the centre of O
kind = "mirror_cascode"
name = "mirror_off_centre_ratio"
channel = "n"
w = 2.0
l = 0.5
rows = 1
pattern = "D O O R O D"
