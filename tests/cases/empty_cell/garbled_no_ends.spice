* cut off
.subckt ring VSS
