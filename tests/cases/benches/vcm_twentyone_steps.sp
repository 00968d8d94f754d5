* pfbamp stand-in whose output common mode needs 21 steps
*
* Output common mode = 1.355 V + 0.5 * the input's, fixed point 2.71 V. From
* 1.4 V the error is 1.31 V and step j moves VCM by 1.31 V / 2^j, so step 20
* still moves 1.25 uV, past the bench's 1 uV. The bench must exit non-zero
* with no vcm_v.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bop OUTP VSS v = 1.355 + 0.5 * (v(inp, vss) + v(inn, vss)) / 2
Bon OUTN VSS v = 1.355 + 0.5 * (v(inp, vss) + v(inn, vss)) / 2
.ends pfbamp
