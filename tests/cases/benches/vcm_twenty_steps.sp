* pfbamp stand-in whose output common mode needs exactly 20 steps
*
* Output common mode = 1.12 V + 0.5 * the input's, fixed point 2.24 V. From
* 1.4 V the error is 0.84 V and step j moves VCM by 0.84 V / 2^j, so step 19
* moves 1.60 uV and step 20 moves 0.80 uV, the first below the bench's 1 uV.
* The bench reads vcm_v = 2.24000 after its last allowed step.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bop OUTP VSS v = 1.12 + 0.5 * (v(inp, vss) + v(inn, vss)) / 2
Bon OUTN VSS v = 1.12 + 0.5 * (v(inp, vss) + v(inn, vss)) / 2
.ends pfbamp
