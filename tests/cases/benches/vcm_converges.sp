* pfbamp stand-in whose output common mode is 0.42 V + 0.3 * the input's
*
* The fixed point is VCM = 0.42 / (1 - 0.3) = 0.600000 V. From 1.4 V the
* error falls by 0.3 a step and the bench stops after 12 steps, 0.43 uV from
* the fixed point, so vcm_v = 0.600000 within 1 uV. Each input has 100 kohm
* to VSS, so ir1_ua = 0.6 V / 100 kohm = 6.000 uA.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bop OUTP VSS v = 0.42 + 0.3 * (v(inp, vss) + v(inn, vss)) / 2
Bon OUTN VSS v = 0.42 + 0.3 * (v(inp, vss) + v(inn, vss)) / 2
Rip INP VSS 100k
Rin INN VSS 100k
.ends pfbamp
