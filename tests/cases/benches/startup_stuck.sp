* pfbamp stand-in whose start-up is too slow to leave the zero-current state
*
* As startup_starts.sp, with 1 F in place of SU's 1 pF (tau = 1 ks). The
* operating point sees SU = its drive, so it still finds the bias on (NG =
* 1 V) and the ON value. In the transient SU stays near 0, so the ramped
* copies, which start from VDD = 0, and the rest copy, held at zero by .ic,
* all stay at NG = 0 and NBIAS = 0: ion_ratio near 0 (leakage only) for
* r10n, r10u and rest.
.subckt bias_cgm NBIAS NCAS PD VDD VSS
Bloop T VSS v = v(vdd, vss) / 1.8 * (1 + tanh((v(ng, vss) - 0.3) / 30m)) / 2
Rloop T NG 10k
Cng NG VSS 1p
Bsense SD VSS v = v(vdd, vss) * (1 - tanh((v(ng, vss) - 0.5) / 20m)) / 2
Rsu SD SU 1k
Csu SU VSS 1
Binject VSS NG i = 100u * v(su, vss)
Bpg PG VSS v = v(vdd, vss) - 0.6 * v(ng, vss)
Enbias NBIAS VSS NG VSS 0.78415
Encas NCAS VSS NG VSS 1.10834
.ends bias_cgm

.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Xbias NBIAS NCAS PD VDD VSS bias_cgm
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
.ends pfbamp
