# The small core placed alone, as amp_pfb places amp_core
kind = "block"
name = "lay_top_plain"
ports = ["INP", "INN", "OUTP", "OUTN", "NBIAS", "PD", "VDD", "VSS"]

[[instance]]
name = "core"
cell = "lay_core"
pins = { INP = "INP", INN = "INN", OUTP = "OUTP", OUTN = "OUTN", NBIAS = "NBIAS", PD = "PD", VDD = "VDD", VSS = "VSS" }

