* startup_starts.sp with a transient that ngspice aborts at 11 us
*
* The bias starts in every copy, as in startup_starts.sp. A B source takes
* the square root of (11 us - t) * 1e6, which has no value after 11 us, so
* ngspice stops the transient there, 1 us after the slow ramp ends and 1 us
* before the bench's reading point. The run did not reach its end, so the
* bench must exit non-zero or print no ion_ratio.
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
Bstop STOP VSS v = sqrt((11u - time) * 1e6)
Rstop STOP VSS 1k
.ends pfbamp
