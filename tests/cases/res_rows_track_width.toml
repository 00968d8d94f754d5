# Rows with a track width, though no track is drawn
kind = "res_array"
name = "res_rows_track_width"
w = 1.41
l = 3.15
arrangement = "rows"
track_width = 0.8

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
