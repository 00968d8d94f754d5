* flat_t06.sp behind an .include that the bench cannot follow
.include pfbamp_body.sp
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
ITAIL TAIL VSS 250u
.ends pfbamp
