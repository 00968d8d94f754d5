* vcm: closed-loop output common mode of pfbamp, the input common mode
*
* Holds both inputs at one level VCM and sets VCM to the mean of OUTP
* and OUTN until the two agree (thesis, equations (4.4) and (4.5)).
* At tt and 1.8 V the level it prints is the benches' VCM; the current
* through R1 then is near zero. Prints vcm_v and ir1_ua at that level.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vcm inp 0 1.4
Vcn inn inp 0
Xdut inp inn outp outn pd vdd vss pfbamp

.control
  set num_threads=1
  * iterate VCM to the output common mode
  let vcm = 1.4
  let step = 1
  let k = 0
  while k < 20
    alter vcm dc = vcm
    op
    let next = (v(outp) + v(outn)) / 2
    let step = abs(next - vcm)
    let vcm = next
    let k = k + 1
    if step < 1e-6
      break
    end
  end
  if step > 1e-6
    echo "vcm: no fixed point after 20 steps"
    quit 1
  end
  * print the level and the current through R1
  alter vcm dc = vcm
  op
  let ir1 = -i(vcm) / 2 * 1e6
  echo "vcm_v = $&vcm"
  echo "ir1_ua = $&ir1"
  quit 0
.endc
.end
