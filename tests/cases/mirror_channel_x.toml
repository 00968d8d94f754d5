# Mirror with a channel that is neither n nor p
kind = "mirror_cascode"
name = "mirror_channel_x"
channel = "nmos"
w = 2.0
l = 0.5
rows = 1
pattern = "D R O O R D"
