* drive: input and output resistance of pfbamp, and its input current

* PD low, inputs at 1.377 V, or with cm_scale = 1 at 1.377 V scaled by
* VDD/1.8, from ideal sources. Each resistance is a central difference
* over one sweep: VD of -1 to +1 mV split evenly between the inputs, a
* common-mode step VC of -1 to +1 mV on both, and a test current It of
* -1 to +1 uA into OUTP and out of OUTN. The input resistances are those
* of INP, the one for VC per input, and the output resistance is per side.
.param cm_scale = 0
.param scaled = {cm_scale}
.param vcm = {1.377 * (1 + scaled * (vdd / 1.8 - 1))}

* Tighten reltol so that slopes over 1 mV steps do not rest on the default tolerance.
.options reltol=1e-6 abstol=1e-12

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0

* inputs at the common mode, VD split evenly, through ammeters
Vcm cm_fixed 0 {vcm}
Vc cm cm_fixed 0
Vd vd 0 0
Ep inp_drive cm vd 0 0.5
En inn_drive cm vd 0 -0.5
Vinp inp_drive inp 0
Vinn inn_drive inn 0

Xdut inp inn outp outn pd vdd vss pfbamp

* test current into OUTP, out of OUTN
It outn outp dc 0

.control
  set num_threads=1
  let step = 1m
  let step_low = -step
  let test_current = 1u
  let test_low = -test_current

  * sweep the differential input
  echo "drive: operating point and differential sweep of VD"
  let solved = 0
  dc vd $&step_low $&step $&step
  * refuse a run without a solution
  let solved = length(v(outp))
  if solved < 3
    echo "drive: no operating point"
    quit 1
  end
  let inp_v = v(inp)[1]
  let outp_v = v(outp)[1]
  let outn_v = v(outn)[1]
  echo "drive: INP $&inp_v V, OUTP $&outp_v V, OUTN $&outn_v V"

  * read the input currents at the common mode
  * iin_ua is their mean, which equals each of them without mismatch.
  let iinp_ua = i(vinp)[1] * 1e6
  set iinp_ua = "$&iinp_ua"
  let iinn_ua = i(vinn)[1] * 1e6
  set iinn_ua = "$&iinn_ua"
  let iin_ua = (iinp_ua + iinn_ua) / 2
  set iin_ua = "$&iin_ua"

  * The gate sits on a weighted mean of the pin and the in-phase output,
  * which moves about 14 times as far, so the current into INP falls as
  * INP rises and the differential resistance is negative.
  let input_step = v(inp)[2] - v(inp)[0]
  let current_step = i(vinp)[2] - i(vinp)[0]
  if current_step = 0
    echo "drive: no change of the INP current over VD"
    quit 1
  end
  let rin_diff_ohm = input_step / current_step
  set rin_diff_ohm = "$&rin_diff_ohm"

  * sweep the common mode
  echo "drive: common-mode sweep of VC"
  let solved = 0
  dc vc $&step_low $&step $&step
  let solved = length(v(outp))
  if solved < 3
    echo "drive: no sweep of VC"
    quit 1
  end
  let input_step = v(inp)[2] - v(inp)[0]
  let current_step = (i(vinp)[2] - i(vinp)[0] + i(vinn)[2] - i(vinn)[0]) / 2
  if current_step = 0
    echo "drive: no change of the input current over VC"
    quit 1
  end
  let rin_cm_ohm = input_step / current_step
  set rin_cm_ohm = "$&rin_cm_ohm"

  * sweep the test current
  echo "drive: output resistance over It"
  let solved = 0
  dc it $&test_low $&test_current $&test_current
  let solved = length(v(outp))
  if solved < 3
    echo "drive: no sweep of It"
    quit 1
  end
  let vo = v(outp) - v(outn)
  let rout_ohm = (vo[2] - vo[0]) / (2 * 2 * test_current)
  set rout_ohm = "$&rout_ohm"

  * print the figures
  echo "rin_diff_ohm = $rin_diff_ohm"
  echo "rin_cm_ohm = $rin_cm_ohm"
  echo "rout_ohm = $rout_ohm"
  echo "iin_ua = $iin_ua"
  echo "iinp_ua = $iinp_ua"
  echo "iinn_ua = $iinn_ua"
  quit 0
.endc
.end
