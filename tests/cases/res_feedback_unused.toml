# A feedback file that no resistor takes its strips from
kind = "res_array"
name = "res_feedback_unused"
w = 1.41
l = 3.15
feedback = "tests/cases/feedback/good.toml"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 2

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = 2
