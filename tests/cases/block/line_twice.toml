# The first finger of tie and the instance tie_1 on one SPICE name
kind = "block"
name = "line_twice"
ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]

[[prim]]
kind = "pair_abba"
name = "line_twice_pair"
w = 0.42
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"

[[instance]]
name = "tie_1"
cell = "line_twice_pair"
pins = { DA = "OUTN", DB = "OUTP", GA = "INP", GB = "INN", S = "TAIL", VSS = "VSS" }

[[device]]
name = "tie"
type = "nfet"
d = "TAIL"
g = "VSS"
s = "VSS"
b = "VSS"
w = 0.42
l = 0.15
fingers = 1
