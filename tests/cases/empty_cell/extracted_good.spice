* ring, extracted by Magic
.subckt ring VSS
.ends ring
