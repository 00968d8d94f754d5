res_array strip resistance at tt against the model's equations
* one strip of the sign-off size (w 1.41 um, l 3.15 um) at 27 C:
*   body 325 * (3.15 + 0.247) / (1.41 - 0.001) = 783.55 ohm at 30 C, 782.35 ohm at 27 C (tc1 0.514e-3, tc2 1.22e-6)
*   head 345.83 / (1.409 + 0.1558) = 221.01 ohm
*   strip 1003.36 ohm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/sky130/res_array.spice
.temp 27
X1 PA 0 PB 0 0 res_array
VA PA 0 1
VB PB 0 1
.control
set num_threads=1
op
let series = 1 / (-i(VA)) / 2
let parallel = 2 / (-i(VB))
echo "res_strip: one strip of the series resistor = $&series ohm, of the parallel one = $&parallel ohm, by hand 1003.36 ohm"
if abs(series - 1003.36) > 10.03 or abs(parallel - 1003.36) > 10.03
  echo "res_strip: FAIL, more than 1 % from the hand value"
  quit 1
end
echo "res_strip: pass"
quit 0
.endc
.end
