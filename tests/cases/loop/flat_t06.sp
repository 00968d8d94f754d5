* Flat pfbamp of ideal parts with T = 0.6
*
* Each pair device is two level-1 fingers of W/L = 10/1, so W/L = 20 and
* beta = KP * W/L = 200 uA/V2 * 20 = 4 mA/V2. The 250 uA tail splits evenly at
* the balanced point, Id = 125 uA, and gm = sqrt(2 * beta * Id)
* = sqrt(2 * 4e-3 * 125e-6) = 1 mS. lambda = 0, so RL stands alone.
* T = gm * RL * R1 / (RL + R1 + R2) = 1e-3 * 10k * 1.2k / (10k + 1.2k + 8.8k)
*   = 10 * 0.06 = 0.6
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
R1P INP XP 1.2k
R1N INN XN 1.2k
R2P XP OUTP 8.8k
R2N XN OUTN 8.8k
RLP VDD OUTP 10k
RLN VDD OUTN 10k
M1 OUTN XP TAIL VSS nmod w=10u l=1u
M2 OUTN XP TAIL VSS nmod w=10u l=1u
M3 OUTP XN TAIL VSS nmod w=10u l=1u
M4 OUTP XN TAIL VSS nmod
+ w=10u l=1u
ITAIL TAIL VSS 250u
.ends pfbamp
