* step_one_pole.sp with a transient that ngspice aborts at 20 ns
*
* A B source takes the square root of (20 ns - t) * 1e9, which has no value
* after 20 ns, so ngspice stops the transient there ("Timestep too small",
* "tran simulation(s) aborted"). The run did not reach its end, so the bench
* must exit non-zero or print no figure.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Ex XT VSS INP INN 15
Rx XT X 1k
Cx X VSS 1p
Eop OUTP CM X VSS 0.5
Eon OUTN CM X VSS -0.5
Bstop STOP VSS v = sqrt((20n - time) * 1e9)
Rstop STOP VSS 1k
.ends pfbamp
