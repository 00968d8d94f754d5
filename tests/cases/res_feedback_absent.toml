# Strips keys without a feedback file
kind = "res_array"
name = "res_feedback_absent"
w = 1.41
l = 3.15

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = "r1_strips"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = "r2_strips"
