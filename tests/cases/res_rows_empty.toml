# Rows with no resistor at all
kind = "res_array"
name = "res_rows_empty"
w = 1.41
l = 3.15
arrangement = "rows"
resistor = []
