# A row space for strips interleaved in one row
kind = "res_array"
name = "res_row_space_interleaved"
w = 1.41
l = 3.15
row_space = 1.0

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
