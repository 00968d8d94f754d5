# A parallel resistor of three strips, its odd strip in the middle slot
kind = "res_array"
name = "res_strips_parallel_odd"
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
strips = 3
