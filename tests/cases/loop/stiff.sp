* flat_t06.sp with a side branch that ngspice solves only in steps
*
* BSTIFF is a diode of IS = 1e-14 A and a thermal voltage of 5 mV, written as a
* B source, so ngspice limits none of its Newton steps. It sits on its own
* branch from VDD through RSTIFF, so T stays 0.6. By hand, DX settles where
* (1.8 V - V) / 10k = 1e-14 A * exp(V / 5 mV), at V = 0.1177 V.
* In ngspice-45 with both iteration limits at 100, the direct solution and ten
* gmin steps fail on it, and source stepping converges in 4 steps but not in 3.
* With two gmin steps and two source steps, it converges when a step may take
* 142 iterations, or when the solution that closes gmin stepping may take 121.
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
M4 OUTP XN TAIL VSS nmod w=10u l=1u
ITAIL TAIL VSS 250u
RSTIFF VDD DX 10k
BSTIFF DX VSS I=1e-14*(exp(v(DX)/5m)-1)
.ends pfbamp
