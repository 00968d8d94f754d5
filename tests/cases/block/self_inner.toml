# A block that instances another block
kind = "block"
name = "self_inner"
ports = ["A", "VSS"]

[[device]]
name = "tie"
type = "nfet"
d = "A"
g = "VSS"
s = "VSS"
b = "VSS"
w = 0.42
l = 0.15
fingers = 1

[[instance]]
name = "inner"
cell = "chain_b"
pins = { A = "A", VSS = "VSS" }
