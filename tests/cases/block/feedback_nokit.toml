# R1 from a feedback file made for another kit
kind = "block"
name = "feedback_nokit"
ports = ["INP", "XP", "VSS"]

[[prim]]
kind = "res_array"
name = "feedback_nokit_res"
w = 1.41
l = 3.15
feedback = "tests/cases/feedback/kit_nokit.toml"

[[prim.resistor]]
name = "A"
ends = ["R1P1", "R1P2"]
connect = "series"
strips = "r1_strips"

[[instance]]
name = "res"
cell = "feedback_nokit_res"
pins = { R1P1 = "INP", R1P2 = "XP", VSS = "VSS" }
