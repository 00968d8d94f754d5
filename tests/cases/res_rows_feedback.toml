# R1 of 13 and R2 of 12.25 strips from the feedback file, in rows
kind = "res_array"
name = "res_rows_feedback"
w = 1.41
l = 3.15
feedback = "tests/cases/feedback/fraction.toml"
arrangement = "rows"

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
