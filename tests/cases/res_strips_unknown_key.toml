# A strips key that the feedback file does not hold for a resistor
kind = "res_array"
name = "res_strips_unknown_key"
w = 1.41
l = 3.15
feedback = "tests/cases/feedback/good.toml"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = "r1_strips"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = "r3_strips"
