# Rows 1 um apart, as amp_res stands
kind = "res_array"
name = "res_rows_apart"
w = 1.41
l = 3.15
arrangement = "rows"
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
