# Array with its tracks 0.275 um wide
kind = "res_array"
name = "res_track_width_under"
w = 1.41
l = 3.15
pattern = "d A B B A d"
track_width = 0.275

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
