* pfbamp stand-in with 1 pF on each input and no delay of its own
*
* OUTP - OUTN = 15 * (INP - INN) with no state, and each pin has 1 pF to
* VSS. Through rs = 1 kohm a side each pin charges with tau = 1 ns, so the
* response enters 1 % of its final 30 mV at tau * ln(100) = 4.605 ns and
* rises from 10 to 90 % in tau * ln(9) = 2.197 ns. Were rs on one pin only,
* half the step would pass at once and the band would be met at
* tau * ln(50) = 3.912 ns.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Cp INP VSS 1p
Cn INN VSS 1p
Eop OUTP CM INP INN 7.5
Eon OUTN CM INP INN -7.5
.ends pfbamp
