* offset: input-referred offset of pfbamp, by a servo
*
* A high-gain source drives VD = INP - INN until OUTP = OUTN (thesis,
* section 4.1.3.3), with the inputs centred on VCM = 1.377 V
* (benches/vcm.sp at tt). Prints vos_mv, the signed VD at balance:
* positive when INP must sit above INN.

.param vcm = 1.377
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vcm cm 0 {vcm}
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Xdut inp inn outp outn pd vdd vss pfbamp

* servo: VD falls while OUTP is above OUTN
Es vd 0 outn outp 1e4

.control
  set num_threads=1
  * solve the balanced operating point
  let solved = 0
  op
  * refuse a run without a solution
  let solved = length(v(outp))
  if solved = 0
    echo "offset: no operating point"
    quit 1
  end
  let vout = v(outp) - v(outn)
  let vos_mv = v(vd) * 1e3
  * refuse a servo that did not balance the outputs
  if abs(vout) > 1e-3
    echo "offset: outputs differ by $&vout V at balance"
    quit 1
  end
  echo "vos_mv = $&vos_mv"
  quit 0
.endc
.end
