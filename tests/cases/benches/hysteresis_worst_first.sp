* Linear pfbamp stand-in of gain 15 that gains an offset on the way down
*
* From the turn at 10 us, 20 mV * d is added to OUTP - OUTN, where
* d = (t - 10 us) / 10 us runs from 0 to 1 over the down sweep. The down
* sample at VD = -100 mV + k * 2 mV has d = 1 - k / 100, so the sweeps differ
* by 20 mV * (1 - k / 100), most at the first VD compared (k = 0):
* hyst_mv = 20.0.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Bop OUTP CM v = 7.5 * v(inp, inn) + 10m * (time > 10u ? (time - 10u) / 10u : 0)
Bon OUTN CM v = -7.5 * v(inp, inn) - 10m * (time > 10u ? (time - 10u) / 10u : 0)
.ends pfbamp
