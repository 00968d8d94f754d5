* pfbamp stand-in whose bias has a zero-current state and a start-up that leaves it
*
* NG settles through 10 kohm and 1 pF to
* V(VDD) / 1.8 * (1 + tanh((NG - 0.3 V) / 30 mV)) / 2, which alone holds two
* stable states at 1.8 V: NG = 0 (off) and NG = 1 V (on). The start-up
* injects 100 uA/V * SU into NG, where SU follows
* V(VDD) * (1 - tanh((NG - 0.5 V) / 20 mV)) / 2 through 1 kohm and 1 pF
* (1 ns), so it drives NG past 0.5 V and lets go. With it, 1.8 V leaves one
* operating point, on (NG = 1 V, NBIAS = 0.78415 V, NCAS = 1.10834 V, which
* are pfbamp's levels at tt as in pd_replica_sweep.sp). The ramped copies
* start from VDD = 0 and the rest copy from NG = SU = 0 (.ic), and every copy
* ends on: ion_ratio = 1.000 for r10n, r10u and rest.
.subckt bias_cgm NBIAS NCAS PD VDD VSS
Bloop T VSS v = v(vdd, vss) / 1.8 * (1 + tanh((v(ng, vss) - 0.3) / 30m)) / 2
Rloop T NG 10k
Cng NG VSS 1p
Bsense SD VSS v = v(vdd, vss) * (1 - tanh((v(ng, vss) - 0.5) / 20m)) / 2
Rsu SD SU 1k
Csu SU VSS 1p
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
