# A layout that places a block with none
kind = "block"
name = "lay_outer"
ports = ["INP", "INN", "OUTP", "OUTN", "NBIAS", "PD", "VDD", "VSS"]

[[instance]]
name = "top"
cell = "lay_top_plain"
pins = { INP = "INP", INN = "INN", OUTP = "OUTP", OUTN = "OUTN", NBIAS = "NBIAS", PD = "PD", VDD = "VDD", VSS = "VSS" }

[layout]
tiers = [["top"]]
