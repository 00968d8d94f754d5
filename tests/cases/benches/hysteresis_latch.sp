* Latching pfbamp stand-in with a loop gain of 1.3
*
* The differential output x settles through 1 kohm and 1 pF (1 ns) to
* 0.5 V * tanh(2/V * VD + 2.6/V * x), a loop gain of 0.5 * 2.6 = 1.3 at
* x = 0. With u = x / 0.5 V, u = tanh(2 VD + 1.3 u) folds where
* 1.3 (1 - u^2) = 1, u = +-0.4804, at VD = -+50.5 mV. Between the folds the
* up sweep holds the low branch and the down sweep the high one; they are
* furthest apart at VD = 0, where u = +-0.7521, so hyst_mv = 2 * 0.5 V *
* 0.7521 = 752 mV by a static solution.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Bx XT VSS v = 0.5 * tanh(2 * v(inp, inn) + 2.6 * v(x, vss))
Rx XT X 1k
Cx X VSS 1p
Eop OUTP CM X VSS 0.5
Eon OUTN CM X VSS -0.5
.ends pfbamp
