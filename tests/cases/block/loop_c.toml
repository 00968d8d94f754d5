# A block that instances loop_a, closing the loop
kind = "block"
name = "loop_c"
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
name = "a"
cell = "loop_a"
pins = { A = "A", VSS = "VSS" }
