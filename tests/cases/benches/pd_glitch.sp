* pfbamp stand-in whose tail current enters the band, drops out and enters again
*
* As pd_settle.sp, with NBIAS multiplied by 1 - 0.05 * exp(-((t - 155 ns) / 5 ns)^2).
* The current enters the band at 20.0 ns after the edge (pd_settle.sp). The
* dip takes NBIAS below 0.773721 V, 90 % of the ON current, while
* 0.05 * exp(...) > 0.013300, that is for |t - 155 ns| < 5 ns * sqrt(ln(3.7595))
* = 5.754 ns, so the current leaves the band at 49.25 ns and enters it
* again at 60.75 ns after the edge. The bench must report the last entry.
* Its samples come at most 0.2 ns apart, and +-1.8 % of ringing
* (pd_settle.sp) against a rise of 4.5 %/ns here could delay it by up to
* 0.4 ns. t90_ns = 60.75 to 61.39. The dip is nil at t = 0, so the
* operating points are those of pd_settle.sp.
* PG and NG of bias_cgm, which the bench's ON nodesets name
.subckt bias_nodes VSS
Rpg PG VSS 1g
Rng NG VSS 1g
.ends bias_nodes
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Xbias VSS bias_nodes
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
Bon ON VSS v = 1 - v(pd, vss) / v(vdd, vss)
Rsettle ON RC 4.6296k
Csettle RC VSS 1p
Bnbias NBIAS VSS v = 0.78415 * v(rc, vss) * (1 - 0.05 * exp(-((time - 155n) / 5n) ^ 2))
Bncas NCAS VSS v = 1.10834 * v(on, vss)
.ends pfbamp
