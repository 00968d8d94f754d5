* pfbamp stand-in with a pole pair that overshoots by 4.60 %
*
* X follows 15 * (INP - INN) through 1.4 kohm and 1 uH into 1 pF, so
* w0 = 1 / sqrt(LC) = 1 Grad/s and zeta = R / 2 * sqrt(C / L) = 0.70. The
* outputs copy +-X/2 from ideal sources, so the bench's 50 fF loads nothing.
* The step overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) = 4.60 %, inside
* the 5 % row.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Ex XT VSS INP INN 15
Rx XT XL 1.4k
Lx XL X 1u
Cx X VSS 1p
Eop OUTP CM X VSS 0.5
Eon OUTN CM X VSS -0.5
.ends pfbamp
