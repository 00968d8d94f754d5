# Two resistors of eleven and three strips, which cannot both take the middle slot
kind = "res_array"
name = "res_strips_two_odd"
w = 1.41
l = 3.15

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 11

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = 3
