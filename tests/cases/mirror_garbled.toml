# Garbled mirror description
kind = "mirror_cascode"
name = "mirror_garbled"
channel = "n"
w = "wide"
l = 0.5
rows = 1
pattern = "D R O O R D"
