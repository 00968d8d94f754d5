# hand_rs case: no r1_ohm
kit = "sky130"
r2_ohm = 3000.0
