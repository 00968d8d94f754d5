* startup_starts.sp with the bias written flat into pfbamp, so xbias.ng, xbias.su and xbias.pg do not exist
*
* The bench's .ic names xrest.xbias.ng, xrest.xbias.su and xrest.xbias.pg.
* With no such nodes the rest copy cannot be held at its zero-current state,
* so ngspice must refuse the .ic and the bench must exit non-zero with no
* ion_ratio.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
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
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
.ends pfbamp
