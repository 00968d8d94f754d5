# hand_rs case: r1_ohm without a value
kit = "sky130"
r1_ohm =
r2_ohm = 3000.0
