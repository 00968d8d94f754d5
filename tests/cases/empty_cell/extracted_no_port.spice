* ring with no port
.subckt ring
.ends ring
