# R1 from a feedback file made for this kit
kind = "block"
name = "feedback_kit"
ports = ["INP", "XP", "VSS"]

[[prim]]
kind = "res_array"
name = "feedback_kit_res"
w = 1.41
l = 3.15
feedback = "tests/cases/feedback/good.toml"

[[prim.resistor]]
name = "A"
ends = ["R1P1", "R1P2"]
connect = "series"
strips = "r1_strips"

[[instance]]
name = "res"
cell = "feedback_kit_res"
pins = { R1P1 = "INP", R1P2 = "XP", VSS = "VSS" }
