# Mirror row without its right-hand dummy
kind = "mirror_cascode"
name = "mirror_no_end_dummy"
channel = "n"
w = 2.0
l = 0.5
rows = 1
pattern = "D R O O R"
