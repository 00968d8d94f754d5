* Linear pair_abba stand-in with VT(A) - VT(B) = -2 mV
*
* As pair_offset_plus2.sp with the thresholds swapped, VT = 0.500 V for A
* and 0.502 V for B, so dvgs_mv = -2.000.
.subckt pair_abba DA DB GA GB S VSS
Ba DA S i = 6m * (v(ga, s) - 0.500)
Bb DB S i = 6m * (v(gb, s) - 0.502)
.ends pair_abba
