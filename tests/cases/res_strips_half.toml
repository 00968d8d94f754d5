# Series A of four strips and series B of 4.5, four in series and one group of two
kind = "res_array"
name = "res_strips_half"
w = 1.41
l = 3.15

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 4

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = 4.5
