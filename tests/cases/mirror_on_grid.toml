# Mirror with a gate length one grid step past a round value
kind = "mirror_cascode"
name = "mirror_on_grid"
channel = "n"
w = 2.0
l = 0.505
rows = 1
pattern = "D R O O R D"
