* pfbamp stand-in of gain -15 with one pole of 1 ns
*
* As step_one_pole.sp with the sign of the gain turned, so OUTP - OUTN falls
* by 30 mV when INP rises. The bench must refuse the negative final value.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Ex XT VSS INP INN -15
Rx XT X 1k
Cx X VSS 1p
Eop OUTP CM X VSS 0.5
Eon OUTN CM X VSS -0.5
.ends pfbamp
