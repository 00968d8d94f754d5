# Four series resistors of 4.5, 0.5, 12.125 and 3 strips, pattern made from the values
kind = "res_array"
name = "res_strips_mixed"
w = 1.41
l = 3.15

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 4.5

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = 0.5

[[resistor]]
name = "C"
ends = ["PC", "MC"]
connect = "series"
strips = 12.125

[[resistor]]
name = "E"
ends = ["PE", "ME"]
connect = "series"
strips = 3
