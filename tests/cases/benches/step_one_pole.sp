* pfbamp stand-in of gain 15 with one pole of 1 ns
*
* X follows 15 * (INP - INN) through 1 kohm into 1 pF (tau = 1 ns), and the
* outputs copy +-X/2 from ideal sources, so the bench's 50 fF loads nothing.
* A 2 mV step gives 30 mV. The response enters 1 % of it at
* tau * ln(100) = 4.605 ns after the edge and rises from 10 to 90 % in
* tau * ln(9) = 2.197 ns, with no overshoot.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Ex XT VSS INP INN 15
Rx XT X 1k
Cx X VSS 1p
Eop OUTP CM X VSS 0.5
Eon OUTN CM X VSS -0.5
.ends pfbamp
