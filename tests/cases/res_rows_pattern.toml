# Rows and a typed pattern
kind = "res_array"
name = "res_rows_pattern"
w = 1.41
l = 3.15
arrangement = "rows"
pattern = "d A B B A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
