* Linear pair_abba stand-in whose GA settles 10 mV below VSS
*
* As pair_offset_gate_plus10m.sp with VT = -0.062167 V for A, so
* V(GA) = -0.01 V and the bench must refuse the run.
.subckt pair_abba DA DB GA GB S VSS
Ba DA S i = 6m * (v(ga, s) + 0.062167)
Bb DB S i = 6m * (v(gb, s) - 0.5)
.ends pair_abba
