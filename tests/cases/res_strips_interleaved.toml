# Two series resistors of four strips each, pattern made from the counts
kind = "res_array"
name = "res_strips_interleaved"
w = 0.69
l = 2.0

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 4

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = 4
