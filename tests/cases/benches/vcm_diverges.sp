* pfbamp stand-in whose output common mode is -0.3 V + 1.5 * the input's
*
* The fixed point 0.6 V is unstable: from 1.4 V the error grows by 1.5 a step
* (0.8 V * 1.5^20 = 2.7 kV after 20 steps), so the bench must exit non-zero
* with no vcm_v.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bop OUTP VSS v = -0.3 + 1.5 * (v(inp, vss) + v(inn, vss)) / 2
Bon OUTN VSS v = -0.3 + 1.5 * (v(inp, vss) + v(inn, vss)) / 2
.ends pfbamp
