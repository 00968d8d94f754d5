* headroom: VDS against VDSAT of the cascoded branches of pfbamp

* PD low, inputs at 1.377 V, or with cm_scale = 1 at 1.377 V scaled by
* VDD/1.8. Reads one finger of each device that sits in a cascode stack:
* the bias's MN1, MC1, MN2 and MC2, and the tail's bottom (MO) and cascode
* (MCO) output fingers and its reference (MR, MCR). Prints, for each,
* vds, vdsat and their difference in mV, and the least difference.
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
    echo "headroom: no operating point"
    quit 1
  end
  let vtail = v(xdut.xamp.xcore.tail)
  let vncas = v(xdut.ncas)
  echo "tail_v = $&vtail"
  echo "ncas_v = $&vncas"

  * read one finger of each device
  let mn1_vds_mv = @m.xdut.xbias.xmn1_1.msky130_fd_pr__nfet_01v8[vds] * 1e3
  let mn1_vdsat_mv = @m.xdut.xbias.xmn1_1.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
  let mn1_margin_mv = mn1_vds_mv - mn1_vdsat_mv
  echo "mn1_vds_mv = $&mn1_vds_mv"
  echo "mn1_vdsat_mv = $&mn1_vdsat_mv"
  echo "mn1_margin_mv = $&mn1_margin_mv"
  let mc1_vds_mv = @m.xdut.xbias.xmc1_1.msky130_fd_pr__nfet_01v8[vds] * 1e3
  let mc1_vdsat_mv = @m.xdut.xbias.xmc1_1.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
  let mc1_margin_mv = mc1_vds_mv - mc1_vdsat_mv
  echo "mc1_vds_mv = $&mc1_vds_mv"
  echo "mc1_vdsat_mv = $&mc1_vdsat_mv"
  echo "mc1_margin_mv = $&mc1_margin_mv"
  let mn2_vds_mv = @m.xdut.xbias.xmn2_1.msky130_fd_pr__nfet_01v8[vds] * 1e3
  let mn2_vdsat_mv = @m.xdut.xbias.xmn2_1.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
  let mn2_margin_mv = mn2_vds_mv - mn2_vdsat_mv
  echo "mn2_vds_mv = $&mn2_vds_mv"
  echo "mn2_vdsat_mv = $&mn2_vdsat_mv"
  echo "mn2_margin_mv = $&mn2_margin_mv"
  let mc2_vds_mv = @m.xdut.xbias.xmc2_1.msky130_fd_pr__nfet_01v8[vds] * 1e3
  let mc2_vdsat_mv = @m.xdut.xbias.xmc2_1.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
  let mc2_margin_mv = mc2_vds_mv - mc2_vdsat_mv
  echo "mc2_vds_mv = $&mc2_vds_mv"
  echo "mc2_vdsat_mv = $&mc2_vdsat_mv"
  echo "mc2_margin_mv = $&mc2_margin_mv"
  let tail_bottom_vds_mv = @m.xdut.xamp.xcore.xtail.xmo1.msky130_fd_pr__nfet_01v8[vds] * 1e3
  let tail_bottom_vdsat_mv = @m.xdut.xamp.xcore.xtail.xmo1.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
  let tail_bottom_margin_mv = tail_bottom_vds_mv - tail_bottom_vdsat_mv
  echo "tail_bottom_vds_mv = $&tail_bottom_vds_mv"
  echo "tail_bottom_vdsat_mv = $&tail_bottom_vdsat_mv"
  echo "tail_bottom_margin_mv = $&tail_bottom_margin_mv"
  let tail_cascode_vds_mv = @m.xdut.xamp.xcore.xtail.xmco1.msky130_fd_pr__nfet_01v8[vds] * 1e3
  let tail_cascode_vdsat_mv = @m.xdut.xamp.xcore.xtail.xmco1.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
  let tail_cascode_margin_mv = tail_cascode_vds_mv - tail_cascode_vdsat_mv
  echo "tail_cascode_vds_mv = $&tail_cascode_vds_mv"
  echo "tail_cascode_vdsat_mv = $&tail_cascode_vdsat_mv"
  echo "tail_cascode_margin_mv = $&tail_cascode_margin_mv"
  let tail_reference_vds_mv = @m.xdut.xamp.xcore.xtail.xmr1.msky130_fd_pr__nfet_01v8[vds] * 1e3
  let tail_reference_vdsat_mv = @m.xdut.xamp.xcore.xtail.xmr1.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
  let tail_reference_margin_mv = tail_reference_vds_mv - tail_reference_vdsat_mv
  echo "tail_reference_vds_mv = $&tail_reference_vds_mv"
  echo "tail_reference_vdsat_mv = $&tail_reference_vdsat_mv"
  echo "tail_reference_margin_mv = $&tail_reference_margin_mv"
  let tail_reference_cascode_vds_mv = @m.xdut.xamp.xcore.xtail.xmcr1.msky130_fd_pr__nfet_01v8[vds] * 1e3
  let tail_reference_cascode_vdsat_mv = @m.xdut.xamp.xcore.xtail.xmcr1.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
  let tail_reference_cascode_margin_mv = tail_reference_cascode_vds_mv - tail_reference_cascode_vdsat_mv
  echo "tail_reference_cascode_vds_mv = $&tail_reference_cascode_vds_mv"
  echo "tail_reference_cascode_vdsat_mv = $&tail_reference_cascode_vdsat_mv"
  echo "tail_reference_cascode_margin_mv = $&tail_reference_cascode_margin_mv"

  * print the least margin
  let least_margin_mv = mn1_margin_mv
  if mc1_margin_mv < least_margin_mv
    let least_margin_mv = mc1_margin_mv
  end
  if mn2_margin_mv < least_margin_mv
    let least_margin_mv = mn2_margin_mv
  end
  if mc2_margin_mv < least_margin_mv
    let least_margin_mv = mc2_margin_mv
  end
  if tail_bottom_margin_mv < least_margin_mv
    let least_margin_mv = tail_bottom_margin_mv
  end
  if tail_cascode_margin_mv < least_margin_mv
    let least_margin_mv = tail_cascode_margin_mv
  end
  if tail_reference_margin_mv < least_margin_mv
    let least_margin_mv = tail_reference_margin_mv
  end
  if tail_reference_cascode_margin_mv < least_margin_mv
    let least_margin_mv = tail_reference_cascode_margin_mv
  end
  echo "least_margin_mv = $&least_margin_mv"
  quit 0
.endc
.end
