# A block that instances chain_c
kind = "block"
name = "chain_b"
ports = ["A", "VSS"]

[[instance]]
name = "c"
cell = "chain_c"
pins = { A = "A", VSS = "VSS" }
