# The small core placed alone, labelling a net with no wire in the core
kind = "block"
name = "lay_top_inner_nowire"
ports = ["INP", "INN", "OUTP", "OUTN", "NBIAS", "PD", "VDD", "VSS"]

[[instance]]
name = "core"
cell = "lay_core"
pins = { INP = "INP", INN = "INN", OUTP = "OUTP", OUTN = "OUTN", NBIAS = "NBIAS", PD = "PD", VDD = "VDD", VSS = "VSS" }

[layout]
tiers = [["core"]]
labels = ["core/NOWHERE"]
