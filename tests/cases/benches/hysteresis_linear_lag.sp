* Linear pfbamp stand-in of gain 15 with a 10 ns pole on each output
*
* Each output is an E source of 7.5 * VD behind 10 kohm into 1 pF (10 ns).
* VD ramps at 0.2 V / 10 us = 20 mV/us, so on a steady ramp each output lags
* by 10 ns * 7.5 * 20 mV/us = 1.5 mV and OUTP - OUTN by 3 mV, below the
* static line going up and above it coming down. The sweeps then differ by
* 6 mV at every inner VD (the lag settles within 0.1 us, 10 time
* constants), so hyst_mv = 6.0. At the turn, the down sweep's sample at
* +98 mV already sits 3 mV above the line and the shared sample at +100 mV
* 3 mV below it, so the down slope there is 15 - 6 mV / 2 mV = 12:
* least_gain = 12.0.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Eop OP CM INP INN 7.5
Eon ON CM INP INN -7.5
Rop OP OUTP 10k
Ron ON OUTN 10k
Cop OUTP VSS 1p
Con OUTN VSS 1p
.ends pfbamp
