* pfbamp stand-in of gain 15 going up and 10 coming down
*
* The gain drops from 15 to 10 at 10.05 us, between the shared sample at the
* turn (10 us) and the down sweep's first own sample (10.1 us). Every up
* slope is 15 and every down slope below the turn is 10, so least_gain = 10,
* taken from the down sweep.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Bop OUTP CM v = (time < 10.05u ? 7.5 : 5) * v(inp, inn)
Bon OUTN CM v = -(time < 10.05u ? 7.5 : 5) * v(inp, inn)
.ends pfbamp
