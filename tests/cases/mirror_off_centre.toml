# Mirror row whose R and O units have no common centroid
kind = "mirror_cascode"
name = "mirror_off_centre"
channel = "n"
w = 2.0
l = 0.5
rows = 1
pattern = "D R R O O D"
