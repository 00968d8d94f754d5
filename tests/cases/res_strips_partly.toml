# Strips for A only, and no pattern
kind = "res_array"
name = "res_strips_partly"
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
connect = "parallel"
