# A block of one device, which ends the chain
kind = "block"
name = "chain_c"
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
