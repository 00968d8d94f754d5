# Test case: R2 of 24.5 strips, 24 in series and one group of two

kit = "sky130"
unit_ohm = 100.000
r1_strips = 8
r2_strips = 24.5
r1_ohm = 800.000
r2_ohm = 2450.000
asymptote_r2_ohm = 1224.455
asymptote_row = "fast"
window_r2_ohm = [1530.806, 1.4524e12]
worst_t = { row = "fast", value = 0.7184 }
worst_gain_db = { row = "slow", value = 6.431 }
worst_gbw_ghz = { row = "ff_high_80_1p62", value = 2.144 }
