# A resistor of 12.3 strips, which no groups of 2, 4 or 8 make
kind = "res_array"
name = "res_strips_unbuildable"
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
strips = 12.3
