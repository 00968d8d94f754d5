# A parallel resistor of 2.5 strips
kind = "res_array"
name = "res_strips_parallel_fraction"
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
strips = 2.5
