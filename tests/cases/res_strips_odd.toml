# A resistor of three strips, whose odd strip stands in the middle slot
kind = "res_array"
name = "res_strips_odd"
w = 1.41
l = 3.15

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 2

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = 3
