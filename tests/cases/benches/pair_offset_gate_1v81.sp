* Linear pair_abba stand-in whose GB settles 10 mV above VDD
*
* As pair_offset_gate_1v79.sp with VT = 1.757833 V for B, so V(GB) = 1.81 V,
* just above 1.8 V, and the bench must refuse the run.
.subckt pair_abba DA DB GA GB S VSS
Ba DA S i = 6m * (v(ga, s) - 0.5)
Bb DB S i = 6m * (v(gb, s) - 1.757833)
.ends pair_abba
