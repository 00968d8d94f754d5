# Series A of two strips and series B of 12.25, twelve in series and one group of four
kind = "res_array"
name = "res_strips_quarter"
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
connect = "series"
strips = 12.25
