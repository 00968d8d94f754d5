# Rows with a resistor that has no strips
kind = "res_array"
name = "res_rows_no_strips"
w = 1.41
l = 3.15
arrangement = "rows"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 4

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
