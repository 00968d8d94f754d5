# Mirror description with a field that the mirror does not have
kind = "mirror_cascode"
name = "mirror_unknown_field"
channel = "n"
w = 2.0
l = 0.5
rows = 1
fingers = 8
pattern = "D R O O R D"
