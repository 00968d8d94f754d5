* pfbamp stand-in of gain 15 with one pole set by 10 kohm per output
*
* Each output is an E source of 7.5 * (INP - INN) behind Rout = 10 kohm, into
* the bench's 50 fF. H_DC = 15 and f3db = 1 / (2 pi * 10k * 50f) = 318.31 MHz,
* so gbw_ghz = 15 * 0.31831 = 4.7746.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Eop OP VSS INP INN 7.5
Eon ON VSS INP INN -7.5
Rop OP OUTP 10k
Ron ON OUTN 10k
.ends pfbamp
