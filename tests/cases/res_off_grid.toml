# Length off the 5 nm grid
kind = "res_array"
name = "res_off_grid"
w = 1.41
l = 3.152
pattern = "d A B B A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
