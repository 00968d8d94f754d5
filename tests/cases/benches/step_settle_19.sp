* pfbamp stand-in with one pole that settles 19 ns after the edge
*
* As step_one_pole.sp with 4.1258 pF, tau = 4.1258 ns, which enters 1 % of
* the final value at tau * ln(100) = 19.0 ns, inside the 20 ns row.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Ex XT VSS INP INN 15
Rx XT X 1k
Cx X VSS 4.1258p
Eop OUTP CM X VSS 0.5
Eon OUTN CM X VSS -0.5
.ends pfbamp
