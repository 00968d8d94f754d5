# A block that instances loop_b
kind = "block"
name = "loop_a"
ports = ["A", "VSS"]

[[instance]]
name = "b"
cell = "loop_b"
pins = { A = "A", VSS = "VSS" }
