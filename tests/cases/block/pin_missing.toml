# An instance that leaves VSS of its cell open
kind = "block"
name = "pin_missing"
ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]

[[prim]]
kind = "pair_abba"
name = "pin_missing_pair"
w = 0.42
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"

[[instance]]
name = "pair"
cell = "pin_missing_pair"
pins = { DA = "OUTN", DB = "OUTP", GA = "INP", GB = "INN", S = "TAIL" }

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
