# Series A of 2.0 strips and B of 4.0, whole numbers written as floats
kind = "res_array"
name = "res_strips_whole_float"
w = 1.41
l = 3.15

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 2.0

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = 4.0
