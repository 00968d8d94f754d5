# Mirror description without its pattern
kind = "mirror_cascode"
name = "mirror_missing_pattern"
channel = "n"
w = 2.0
l = 0.5
rows = 1
