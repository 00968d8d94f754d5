# An arrangement that tuspa does not know
kind = "res_array"
name = "res_rows_unknown"
w = 1.41
l = 3.15
arrangement = "columns"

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
