* pfbamp stand-in with a slow pole that has not settled by the end of the run
*
* As step_one_pole.sp with 10 pF, tau = 10 ns, which would enter 1 % of the
* final value at 46.05 ns after the edge. The run ends 25 ns after it, so the
* bench must print that length, 25 ns, as a lower bound.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Ex XT VSS INP INN 15
Rx XT X 1k
Cx X VSS 10p
Eop OUTP CM X VSS 0.5
Eon OUTN CM X VSS -0.5
.ends pfbamp
