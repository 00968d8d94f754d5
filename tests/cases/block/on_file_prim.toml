# Instance of a primitive from its own file
kind = "block"
name = "on_file_prim"
ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]

[[instance]]
name = "pair"
cell = "pair_abba_row"
pins = { DA = "OUTN", DB = "OUTP", GA = "INP", GB = "INN", S = "TAIL", VSS = "VSS" }
