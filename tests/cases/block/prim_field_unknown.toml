# A primitive of the block with a field that it does not know
kind = "block"
name = "prim_field_unknown"
ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]

[[prim]]
kind = "pair_abba"
name = "prim_field_unknown_pair"
w = 0.42
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"
m = 2

[[instance]]
name = "pair"
cell = "prim_field_unknown_pair"
pins = { DA = "OUTN", DB = "OUTP", GA = "INP", GB = "INN", S = "TAIL", VSS = "VSS" }
