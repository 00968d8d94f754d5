# Three resistors of four, two and six strips, pattern made from the counts
kind = "res_array"
name = "res_strips_three"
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
connect = "parallel"
strips = 2

[[resistor]]
name = "C"
ends = ["PC", "MC"]
connect = "series"
strips = 6
