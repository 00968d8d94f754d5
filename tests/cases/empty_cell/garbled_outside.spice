* stray line
R1 a b 1k
.subckt ring VSS
.ends ring
