# The interleaved arrangement named, as it stands without the field
kind = "res_array"
name = "res_interleaved_named"
w = 0.69
l = 2.0
arrangement = "interleaved"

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
