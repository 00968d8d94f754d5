* pfbamp stand-in with one pole that settles 21 ns after the edge
*
* As step_one_pole.sp with 4.5601 pF, tau = 4.5601 ns, which enters 1 % of
* the final value at tau * ln(100) = 21.0 ns, past the 20 ns row.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Ex XT VSS INP INN 15
Rx XT X 1k
Cx X VSS 4.5601p
Eop OUTP CM X VSS 0.5
Eon OUTN CM X VSS -0.5
.ends pfbamp
