* pfbamp stand-in of gain 10 going up and 15 coming down
*
* The gain rises from 10 to 15 at 9.95 us, between the up sweep's last own
* sample (9.9 us) and the shared sample at the turn (10 us). Every up slope
* below the turn is 10 and every down slope is 15, so least_gain = 10, taken
* from the up sweep.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Bop OUTP CM v = (time < 9.95u ? 5 : 7.5) * v(inp, inn)
Bon OUTN CM v = -(time < 9.95u ? 5 : 7.5) * v(inp, inn)
.ends pfbamp
