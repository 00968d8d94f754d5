# A grid name on other conditions (tt_1v62_0c is at 1.62 V)

[[corner]]
name = "tt_1v62_0c"
process = "tt"
vdd = 1.8
temp = 0
