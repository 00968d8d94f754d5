# Rows of 4.5, 3 (odd, in the middle slot), 2 in parallel and 5 (a second odd) strips
kind = "res_array"
name = "res_rows"
w = 1.41
l = 3.15
arrangement = "rows"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 4.5

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = 3

[[resistor]]
name = "C"
ends = ["PC", "MC"]
connect = "parallel"
strips = 2

[[resistor]]
name = "E"
ends = ["PE", "ME"]
connect = "series"
strips = 5
