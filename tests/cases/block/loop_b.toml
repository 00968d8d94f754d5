# A block that instances loop_c
kind = "block"
name = "loop_b"
ports = ["A", "VSS"]

[[instance]]
name = "c"
cell = "loop_c"
pins = { A = "A", VSS = "VSS" }
