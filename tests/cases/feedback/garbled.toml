# Test case: a file cut off inside an inline table

kit = "sky130"
unit_ohm = 100.000
r1_strips = 8
r2_strips = 24
r1_ohm = 800.000
r2_ohm = 2400.000
asymptote_r2_ohm = 1224.455
asymptote_row = "fast"
worst_t = { row = "fast", value =
