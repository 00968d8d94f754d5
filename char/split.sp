* split: supply current of pfbamp into tail, bias branches and input current

* PD low, inputs at 1.377 V, or with cm_scale = 1 at 1.377 V scaled by
* VDD/1.8. The tail current is the sum of the tail mirror's output
* cascode fingers. The input current flows from the block into the two
* input sources, so the load header carries the tail plus it, and the
* bias branches carry the rest of the VDD current.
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
    echo "split: no operating point"
    quit 1
  end

  * sum the tail's output cascode fingers
  let tail = 0
  foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let tail = tail + @m.xdut.xamp.xcore.xtail.xmco{$finger}.msky130_fd_pr__nfet_01v8[id]
  end

  * split the VDD current
  let idd_ua = -i(vdd) * 1e6
  let tail_ua = tail * 1e6
  let input_ua = i(vcm) * 1e6
  let bias_ua = idd_ua - tail_ua - input_ua
  let output_cm_v = (v(outp) + v(outn)) / 2
  echo "idd_ua = $&idd_ua"
  echo "tail_ua = $&tail_ua"
  echo "bias_ua = $&bias_ua"
  echo "input_ua = $&input_ua"
  echo "output_cm_v = $&output_cm_v"
  quit 0
.endc
.end
