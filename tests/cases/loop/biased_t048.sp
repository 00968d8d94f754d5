* amp_pfb of ideal parts whose tail is set by NBIAS and NCAS, T = 0.48 with bias_ideal.sp
*
* The tail is two transconductors, 1 mS from NBIAS and 0.5 mS from NCAS. With
* bias_ideal.sp (NBIAS = 0.1 V, NCAS = 0.12 V) it carries 100 + 60 = 160 uA,
* and 80 uA a side at the balanced point. beta = 4 mA/V2 as in flat_t06.sp,
* so gm = sqrt(2 * 4e-3 * 80e-6) = 0.8 mS and
* T = gm * RL * R1 / (RL + R1 + R2) = 0.8e-3 * 10k * 0.06 = 0.48.
* Swapped NBIAS and NCAS would carry 170 uA, and T = 0.49.
.subckt amp_pfb INP INN OUTP OUTN NBIAS NCAS PD VDD VSS
R1P INP XP 1.2k
R1N INN XN 1.2k
R2P XP OUTP 8.8k
R2N XN OUTN 8.8k
RLP VDD OUTP 10k
RLN VDD OUTN 10k
M1 OUTN XP TAIL VSS nmod w=10u l=1u
M2 OUTN XP TAIL VSS nmod w=10u l=1u
M3 OUTP XN TAIL VSS nmod w=10u l=1u
M4 OUTP XN TAIL VSS nmod w=10u l=1u
GNBIAS TAIL VSS NBIAS VSS 1m
GNCAS TAIL VSS NCAS VSS 0.5m
RPD PD VSS 1meg
.ends amp_pfb
