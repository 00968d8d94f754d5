# Two series resistors of four strips each
kind = "res_array"
name = "res_interleaved"
w = 0.69
l = 2.0
pattern = "d A B A B B A B A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
