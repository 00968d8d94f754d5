# Test case: R1 of one strip, an odd count, which a keyed resistor builds of two groups of two

kit = "sky130"
unit_ohm = 100.000
r1_strips = 1
r2_strips = 24
r1_ohm = 100.000
r2_ohm = 2400.000
asymptote_r2_ohm = 1224.455
asymptote_row = "fast"
window_r2_ohm = [1530.806, 1.4524e12]
worst_t = { row = "fast", value = 0.7184 }
worst_gain_db = { row = "slow", value = 6.431 }
worst_gbw_ghz = { row = "ff_high_80_1p62", value = 2.144 }
