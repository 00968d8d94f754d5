* ring schematic
.subckt ring VSS
.ends ring
