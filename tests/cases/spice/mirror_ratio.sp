mirror_cascode output current at tt against its 1:2 pattern
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/sky130/mirror_cascode.spice
.temp 27
VDD vdd 0 1.8
IIN vdd in 50u
VVC vc 0 1.05
VOUT out 0 0.6
XM in out vc 0 mirror_cascode
.control
set num_threads=1
op
let ratio = -i(VOUT) / 50u
echo "mirror_ratio: IN at $&v(in) V, output over input = $&ratio, pattern D O R O O R O D gives 2"
if abs(ratio - 2) > 0.02
  echo "mirror_ratio: FAIL, more than 1 % from the pattern's ratio"
  quit 1
end
echo "mirror_ratio: pass"
quit 0
.endc
.end
