# Mirror one grid step under the kit's minimum finger width
kind = "mirror_cascode"
name = "mirror_w_under"
channel = "n"
w = 0.415
l = 0.5
rows = 1
pattern = "D R O O R D"
