# A primitive of the block named like the one of pair_abba_row.toml
kind = "block"
name = "prim_as_file_prim"
ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]

[[prim]]
kind = "pair_abba"
name = "pair_abba_row"
w = 0.42
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"

[[instance]]
name = "pair"
cell = "pair_abba_row"
pins = { DA = "OUTN", DB = "OUTP", GA = "INP", GB = "INN", S = "TAIL", VSS = "VSS" }
