* power: VDD current of pfbamp, bias included
*
* PD low, inputs at VCM = 1.377 V (benches/vcm.sp at tt), or with
* cm_scale = 1 at that level scaled by VDD/1.8, as behind a termination
* to VDD. Prints idd_ma, the current that VDD delivers.

.param cm_scale = 0
.param scaled = {cm_scale}
.param vcm = {1.377 * (1 + scaled * (vdd / 1.8 - 1))}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vcm inp 0 {vcm}
Vcn inn inp 0
Xdut inp inn outp outn pd vdd vss pfbamp

.control
  set num_threads=1
  * solve the operating point
  let solved = 0
  op
  * refuse a run without a solution
  let solved = length(v(outp))
  if solved = 0
    echo "power: no operating point"
    quit 1
  end
  let idd_ma = -i(vdd) * 1e3
  echo "idd_ma = $&idd_ma"
  quit 0
.endc
.end
