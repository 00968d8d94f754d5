# The small core placed alone, with the core's XP labelled by its flat name
kind = "block"
name = "lay_top_inner"
ports = ["INP", "INN", "OUTP", "OUTN", "NBIAS", "PD", "VDD", "VSS"]

[[instance]]
name = "core"
cell = "lay_core"
pins = { INP = "INP", INN = "INN", OUTP = "OUTP", OUTN = "OUTN", NBIAS = "NBIAS", PD = "PD", VDD = "VDD", VSS = "VSS" }

[layout]
tiers = [["core"]]
labels = ["core/XP"]
