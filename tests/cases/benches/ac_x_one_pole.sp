* amp_pfb of gain 15 with one pole set by 10 kohm per output, fed from NBIAS
*
* Each output is a B source of 7.5 * (INP - INN), scaled by NBIAS over
* 0.78415 V, behind Rout = 10 kohm into the bench's 50 fF. With the bench's
* bias_cgm, H_DC = 15 and f3db = 1 / (2 pi * 10k * 50f) = 318.31 MHz, so
* gbw_ghz = 15 * 0.31831 = 4.7746.
.subckt bias_cgm NBIAS NCAS PD VDD VSS
Vnb NBIAS VSS 0.78415
Vnc NCAS VSS 1.10834
.ends bias_cgm

.subckt amp_pfb INP INN OUTP OUTN NBIAS NCAS PD VDD VSS
Bop OP VSS v = 7.5 * v(nbias, vss) / 0.78415 * v(inp, inn)
Bon ON VSS v = -7.5 * v(nbias, vss) / 0.78415 * v(inp, inn)
Rop OP OUTP 10k
Ron ON OUTN 10k
.ends amp_pfb
