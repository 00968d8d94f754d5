# A feedback file beside a pattern
kind = "res_array"
name = "res_feedback_pattern"
w = 1.41
l = 3.15
pattern = "d A B B A d"
feedback = "tests/cases/feedback/good.toml"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
