* pfbamp stand-in with a pole pair that overshoots by 5.43 %
*
* X follows 15 * (INP - INN) through 1.36 kohm and 1 uH into 1 pF, so
* w0 = 1 / sqrt(LC) = 1 Grad/s and zeta = R / 2 * sqrt(C / L) = 0.68. The
* outputs copy +-X/2 from ideal sources, so the bench's 50 fF loads nothing.
* The step overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) = 5.43 %, past
* the 5 % row.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Ex XT VSS INP INN 15
Rx XT XL 1.36k
Lx XL X 1u
Cx X VSS 1p
Eop OUTP CM X VSS 0.5
Eon OUTN CM X VSS -0.5
.ends pfbamp
