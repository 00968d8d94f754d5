* pfbamp stand-in of gain 15 with an underdamped pole pair, zeta = 0.5
*
* X follows 15 * (INP - INN) through 1 kohm and 1 uH into 1 pF, so
* w0 = 1 / sqrt(LC) = 1 Grad/s and zeta = R / 2 * sqrt(C / L) = 0.5. The
* outputs copy +-X/2 from ideal sources, so the bench's 50 fF loads nothing.
* The step rises from 10 to 90 % of its final value in 1.638 ns and
* overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) = 16.30 % at 3.63 ns after
* the edge. The response last leaves 1 % of its final value at 8.78 ns,
* after it has crossed the band several times.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Ex XT VSS INP INN 15
Rx XT XL 1k
Lx XL X 1u
Cx X VSS 1p
Eop OUTP CM X VSS 0.5
Eon OUTN CM X VSS -0.5
.ends pfbamp
