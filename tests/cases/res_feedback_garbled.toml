# R1 and R2 from a garbled feedback file
kind = "res_array"
name = "res_feedback_garbled"
w = 1.41
l = 3.15
feedback = "tests/cases/feedback/garbled.toml"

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
