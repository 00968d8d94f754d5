* Flat pfbamp of ideal parts with T = 1.3, which latches when closed
*
* gm = 1 mS as in flat_t06.sp (beta = 4 mA/V2, Id = 125 uA).
* T = gm * RL * R1 / (RL + R1 + R2) = 1e-3 * 10k * 2.6k / (10k + 2.6k + 7.4k)
*   = 10 * 0.13 = 1.3
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
R1P INP XP 2.6k
R1N INN XN 2.6k
R2P XP OUTP 7.4k
R2N XN OUTN 7.4k
RLP VDD OUTP 10k
RLN VDD OUTN 10k
M1 OUTN XP TAIL VSS nmod w=10u l=1u
M2 OUTN XP TAIL VSS nmod w=10u l=1u
M3 OUTP XN TAIL VSS nmod w=10u l=1u
M4 OUTP XN TAIL VSS nmod w=10u l=1u
ITAIL TAIL VSS 250u
.ends pfbamp
