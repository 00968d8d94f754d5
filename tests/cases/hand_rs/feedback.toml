# hand_rs case: R1 of 500 ohm and R2 of 3 kohm
kit = "sky130"
r1_ohm = 500.0
r2_ohm = 3000.0
