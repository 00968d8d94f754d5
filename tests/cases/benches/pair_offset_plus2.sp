* Linear pair_abba stand-in with VT(A) - VT(B) = +2 mV
*
* Each device draws gm * (VGS - VT) with gm = 6 mS, VT = 0.502 V for A and
* 0.500 V for B. Diode-connected at 313 uA, VGS = VT + 313 uA / 6 mS, so
* V(GA) - V(GB) = +2 mV and dvgs_mv = +2.000.
.subckt pair_abba DA DB GA GB S VSS
Ba DA S i = 6m * (v(ga, s) - 0.502)
Bb DB S i = 6m * (v(gb, s) - 0.500)
.ends pair_abba
