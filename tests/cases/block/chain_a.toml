# A block that instances chain_b
kind = "block"
name = "chain_a"
ports = ["A", "VSS"]

[[instance]]
name = "b"
cell = "chain_b"
pins = { A = "A", VSS = "VSS" }
