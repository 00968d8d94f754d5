# A net to leave downward that the row does not have
kind = "block"
name = "grp_core"
ports = ["X1", "X2", "RS", "VSS"]

[[device]]
name = "ma"
type = "nfet"
d = "X1"
g = "NG"
s = "VSS"
b = "VSS"
w = 2.0
l = 0.5
fingers = 2

[[device]]
name = "mb"
type = "nfet"
d = "X2"
g = "NG"
s = "RS"
b = "VSS"
w = 2.0
l = 0.5
fingers = 4

[[device]]
name = "mt"
type = "nfet"
d = "X1"
g = "X2"
s = "VSS"
b = "VSS"
w = 1.0
l = 0.15
fingers = 1

[[group]]
name = "beta"
devices = { A = "ma", B = "mb" }
pattern = "D B B A A B B D"
down = ["RX"]

[layout]
tiers = [["mt"], ["beta"]]
labels = ["NG"]
