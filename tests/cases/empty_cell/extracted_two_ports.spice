* ring with two ports
.subckt ring VSS VSS2
.ends ring
