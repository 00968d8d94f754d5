* char: open core amp_open for tuspa design

.param vcm = 1.377

* Tighten reltol so that slopes over 1 mV steps do not rest on the default tolerance.
* abstol is written out because it is also the floor of the gate current.
.options reltol=1e-6 abstol=1e-12

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0

* inputs at the common mode, VD split evenly
Vcm cm 0 {vcm}
Vd vd 0 0
Ep inp_drive cm vd 0 0.5
En inn_drive cm vd 0 -0.5
Vinp inp_drive inp 0
Vinn inn_drive inn 0

* open core on its own bias
Xbias nbias ncas pd vdd vss bias_cgm
Xdut inp inn outp outn nbias ncas pd vdd vss amp_open

* test current into OUTP, out of OUTN
It outn outp dc 0

* Keep the output short open (1e15 ohm) until the short-circuit step sets it to 1 mohm.
Rshort outp short 1e15
Vshort short outn dc 0

* resistor array alone
* Both ends of a chain see the same AC source, so its AC current is its
* capacitance to the substrate and nothing else. In a mismatch sample this
* array and the strip below draw mismatch of their own, so they are strips
* of the same statistics as those inside amp_open, not the same strips.
Xarray load_top load_bottom vss vss r1_node r1_node vss vss r2_node r2_node vss vss vss amp_res
Vload_top load_top 0 dc 0.1 ac 1
Vload_bottom load_bottom 0 dc 0 ac 1
Vr1 r1_node 0 dc 0 ac 1
Vr2 r2_node 0 dc 0 ac 1

* kit strip alone
Xstrip strip_top strip_bottom vss sky130_fd_pr__res_high_po w=2.85 l=1.04
Vstrip_top strip_top 0 dc 0.1 ac 1
Vstrip_bottom strip_bottom 0 dc 0 ac 1

.control
  set num_threads=1
  let step = 1m
  let step_low = -step
  let test_current = 1u
  let test_low = -test_current
  let current_floor = $abstol
  let frequency = 1e6

  * solve the balanced point
  echo "char: operating point"
  let solved = 0
  op
  let solved = length(v(outp))
  if solved = 0
    echo "char: no operating point"
    quit 1
  end
  let vdiff = v(outp) - v(outn)
  set vdiff = "$&vdiff"
  let rl_ohm = 0.1 / i(vload_bottom)
  set rl_ohm = "$&rl_ohm"
  let r_unit_ohm = 0.1 / i(vstrip_bottom)
  set r_unit_ohm = "$&r_unit_ohm"
  echo "char: OUTP $&v(outp) V, OUTN $&v(outn) V, XP $&v(xdut.xcore.xp) V, XN $&v(xdut.xcore.xn) V"

  * sum both pair devices, 20 fingers each
  * The kit reports cgg, cgd and cdd without overlap and junction, and cgd
  * as dQg/dVd, which is negative, so the overlaps and capbd are added here.
  let gm_sum = 0
  let id_sum = 0
  let cgg = 0
  let cgd = 0
  let cdd = 0
  let gate_current = 0
  foreach device a b
    foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
      let gm_sum = gm_sum + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[gm]
      let id_sum = id_sum + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[id]
      let cgg = cgg + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[cgg]
      let cgg = cgg + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[cgso]
      let cgg = cgg + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[cgdo]
      let cgg = cgg + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[cgbo]
      let cgd = cgd + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[cgdo]
      let cgd = cgd - @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[cgd]
      let cdd = cdd + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[cdd]
      let cdd = cdd + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[cgdo]
      let cdd = cdd + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[capbd]
      let gate_current = gate_current + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[igs]
      let gate_current = gate_current + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[igd]
      let gate_current = gate_current + @m.xdut.xcore.xpair.xm{$device}{$finger}.msky130_fd_pr__nfet_01v8[igb]
    end
  end

  * halve the sums to one device
  let gm_op_ms = gm_sum / 2 * 1e3
  set gm_op_ms = "$&gm_op_ms"
  let id_ua = id_sum / 2 * 1e6
  set id_ua = "$&id_ua"
  let cgs_pair_ff = (cgg - cgd) / 2 * 1e15
  set cgs_pair_ff = "$&cgs_pair_ff"
  let cgd_ff = cgd / 2 * 1e15
  set cgd_ff = "$&cgd_ff"
  let cout_pair_ff = (cdd - cgd) / 2 * 1e15
  set cout_pair_ff = "$&cout_pair_ff"
  let gate_current_pa = gate_current / 2 * 1e12
  set gate_current_pa = "$&gate_current_pa"

  * measure the strips' capacitance
  echo "char: strip capacitance at 1 MHz"
  ac lin 1 $&frequency $&frequency
  let omega = 2 * pi * frequency
  let c_strip_ff = -imag(i(vstrip_top) + i(vstrip_bottom)) / omega * 1e15
  set c_strip_ff = "$&c_strip_ff"
  let c_load_ff = -imag(i(vload_top) + i(vload_bottom)) / omega * 1e15
  set c_load_ff = "$&c_load_ff"
  let c_r1_ff = -imag(i(vr1)) / omega * 1e15
  set c_r1_ff = "$&c_r1_ff"
  let c_r2_ff = -imag(i(vr2)) / omega * 1e15
  set c_r2_ff = "$&c_r2_ff"

  * sweep the differential input
  echo "char: gain and gate current over VD"
  let solved = 0
  dc vd $&step_low $&step $&step
  let solved = length(v(outp))
  if solved < 3
    echo "char: no sweep of VD"
    quit 1
  end
  let vo = v(outp) - v(outn)
  let a_dc = (vo[2] - vo[0]) / (2 * step)
  set a_dc = "$&a_dc"

  * The kit's nfet_01v8 has igcmod = igbmod = 0, so the gate draws no
  * current and its resistance is unbounded. Where the change of current
  * into INP is within abstol, r_in_ohm is the bound that abstol sets,
  * and r_in_bound says so.
  let gate_step = v(xdut.xcore.xp)[2] - v(xdut.xcore.xp)[0]
  let current_step = i(vinp)[2] - i(vinp)[0]
  if abs(current_step) > current_floor
    let r_in_ohm = gate_step / current_step
    let r_in_bound = 0
  else
    let r_in_ohm = gate_step / current_floor
    let r_in_bound = 1
  end
  set r_in_ohm = "$&r_in_ohm"
  set r_in_bound = "$&r_in_bound"

  * sweep the test current
  echo "char: output resistance over It"
  let solved = 0
  dc it $&test_low $&test_current $&test_current
  let solved = length(v(outp))
  if solved < 3
    echo "char: no sweep of It"
    quit 1
  end
  let vo = v(outp) - v(outn)
  let r_out_ohm = (vo[2] - vo[0]) / (2 * 2 * test_current)
  set r_out_ohm = "$&r_out_ohm"

  * short the outputs at their operating point and sweep VD
  echo "char: short-circuit transconductance over VD"
  alter rshort = 1e-3
  alter vshort dc = $vdiff
  let solved = 0
  dc vd $&step_low $&step $&step
  let solved = length(v(outp))
  if solved < 3
    echo "char: no sweep of VD with the outputs shorted"
    quit 1
  end
  let short_current = i(vshort)
  let gm_ms = 2 * (short_current[2] - short_current[0]) / (2 * step) * 1e3
  set gm_ms = "$&gm_ms"

  * split the strips' capacitance
  * R1 and R2 are lumped half at each end, as in amp_pfb: the gate node
  * takes half of R1 and of R2, the output half of RL and of R2.
  let cgs_ff = $cgs_pair_ff + ($c_r1_ff + $c_r2_ff) / 2
  let cout_ff = $cout_pair_ff + ($c_load_ff + $c_r2_ff) / 2

  * gains
  * a_dc is the slope of OUTP - OUTN over VD. a_ratio is a_dc over gm_ms
  * times r_out_ohm, two figures taken apart from it.
  echo "a_dc = $a_dc"
  let a_ratio = $a_dc / ($gm_ms * 1e-3 * $r_out_ohm)
  echo "a_ratio = $&a_ratio"

  * one pair device
  * gm_ms is twice the current through the output short over VD, the mean
  * of A and B at the ports. gm_op_ms and id_ua are the kit's operating point,
  * whose gm is that of the intrinsic device, inside the kit's source and
  * drain resistance of each finger (rsh times nrs).
  echo "gm_ms = $gm_ms"
  echo "gm_op_ms = $gm_op_ms"
  echo "id_ua = $id_ua"

  * resistances
  * r_out_ohm is half the slope of OUTP - OUTN over It, one output's RL with
  * the pair's ro, the mean of both. rl_ohm is the P chain of the array and
  * r_unit_ohm the kit strip. r_in_ohm is the change of XP over the change
  * of current into INP, gate_current_pa the kit's gate current.
  echo "r_out_ohm = $r_out_ohm"
  echo "rl_ohm = $rl_ohm"
  echo "r_unit_ohm = $r_unit_ohm"
  echo "r_in_ohm = $r_in_ohm"
  echo "r_in_bound = $r_in_bound"
  echo "gate_current_pa = $gate_current_pa"

  * capacitances of one device, the mean of A and B
  * cgs_ff is gate to source and bulk, cgd_ff gate to drain, and cout_ff
  * drain to ground less cgd_ff, each with the strips' share added.
  * The _pair_ figures are the device alone.
  echo "cgs_ff = $&cgs_ff"
  echo "cgd_ff = $cgd_ff"
  echo "cout_ff = $&cout_ff"
  echo "cgs_pair_ff = $cgs_pair_ff"
  echo "cout_pair_ff = $cout_pair_ff"

  * strip capacitance to the substrate
  * c_load_ff, c_r1_ff and c_r2_ff are one side's RL, R1 and R2 chains.
  echo "c_strip_ff = $c_strip_ff"
  echo "c_load_ff = $c_load_ff"
  echo "c_r1_ff = $c_r1_ff"
  echo "c_r2_ff = $c_r2_ff"
  quit 0
.endc
.end
