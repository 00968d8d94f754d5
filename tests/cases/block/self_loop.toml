# A block that instances itself
kind = "block"
name = "self_loop"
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
name = "again"
cell = "self_loop"
pins = { A = "A", VSS = "VSS" }
