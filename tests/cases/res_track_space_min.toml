# Array with its track rows 0.14 um apart
kind = "res_array"
name = "res_track_space_min"
w = 1.41
l = 3.15
pattern = "d A B B A d"
track_space = 0.14

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
