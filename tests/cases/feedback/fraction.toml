# Test case: R1 of 13 strips, made of groups because R1 and R2 come in pairs, and R2 of 12.25

kit = "sky130"
unit_ohm = 100.000
r1_strips = 13
r2_strips = 12.25
r1_strips_used = 16
r2_strips_used = 16
r1_ohm = 1300.000
r2_ohm = 1225.000
asymptote_r2_ohm = 900.000
asymptote_row = "fast"
window_r2_ohm = [1000.000, 1.4524e12]
worst_t = { row = "fast", value = 0.7184 }
worst_gain_db = { row = "slow", value = 6.431 }
worst_gbw_ghz = { row = "ff_high_80_1p62", value = 2.144 }
