* Linear pfbamp stand-in of gain 15 with 1 kohm from each input to its common mode
*
* OUTP - OUTN = 15 * (INP - INN). Each pin has 1 kohm to CM, the bench's
* 1.377 V, so a source of rs = 1 kohm a side halves the input and
* least_gain reads 7.5, against 15 with rs = 0. hyst_mv stays 0.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 1.377
Rp INP CM 1k
Rn INN CM 1k
Eop OUTP CM INP INN 7.5
Eon OUTN CM INP INN -7.5
.ends pfbamp
