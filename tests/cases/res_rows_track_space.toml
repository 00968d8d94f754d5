# Rows with a track space, though no track is drawn
kind = "res_array"
name = "res_rows_track_space"
w = 1.41
l = 3.15
arrangement = "rows"
track_space = 1.0

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 4

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = 2
