# Rows 0.205 um apart, under poly.2
kind = "res_array"
name = "res_rows_space_under"
w = 1.41
l = 3.15
arrangement = "rows"
row_space = 0.205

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
