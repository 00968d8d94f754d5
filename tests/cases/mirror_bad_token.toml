# Mirror row with a unit that is not R, O or D
kind = "mirror_cascode"
name = "mirror_bad_token"
channel = "n"
w = 2.0
l = 0.5
rows = 1
pattern = "D R X X R D"
