* other cell
.subckt other VSS
.ends other
