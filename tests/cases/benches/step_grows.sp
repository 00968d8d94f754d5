* pfbamp stand-in with a pole pair in the right half-plane, zeta = -0.1
*
* X follows 15 * (INP - INN) through -200 ohm and 1 uH into 1 pF, so
* w0 = 1 / sqrt(LC) = 1 Grad/s and zeta = R / 2 * sqrt(C / L) = -0.1. The
* outputs copy +-X/2 from ideal sources, so the bench's 50 fF loads nothing.
* The DC operating points are those of a stable pair, but the step response
* grows as exp(0.1 Grad/s * t). Its greatest value in the run comes 22.10 ns
* after the edge, at 10.12 times the final value, an overshoot of 911.7 %. The bench must
* print an overshoot and a settling time far past their rows, or refuse the run.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Ex XT VSS INP INN 15
Rx XT XL -200
Lx XL X 1u
Cx X VSS 1p
Eop OUTP CM X VSS 0.5
Eon OUTN CM X VSS -0.5
.ends pfbamp
