Pair operating point of pfbamp at tt with the chooser's T and two-node GBW
* Bench figures at tt, commit 1a2b9f5, schematic, from
* signoff sim signoff/pfbamp_sky130.toml loop dc ac power --schematic --samples 0 --corner tt:
*   loop.abeta = 0.68756
*   ac.gbw_ghz = 2.6332
* The model T must lie within 2 % of loop.abeta, and the model GBW with strip capacitance within 15 % of ac.gbw_ghz.
* Leaving out ro puts the model T 9 % high, and taking Cgd to ground instead of to the opposite output puts the GBW 50 % high.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/sky130/amp_core.spice
.include views/sky130/amp_pfb.spice
.include views/sky130/bias_cgm.spice
.include views/sky130/pfbamp.spice
.temp 27

* The default reltol leaves the summed gm about 0.1 % apart between otherwise equal decks, so it is tightened.
.options reltol=1e-6

* amplifier at its balanced point
VDD vdd 0 1.8
VPD pd 0 0
VINP inp 0 1.377
VINN inn 0 1.377
Xdut inp inn outp outn pd vdd 0 pfbamp

* unit strips
XSTRIP strip 0 0 sky130_fd_pr__res_high_po w=2.85 l=1.04
VSTRIP strip 0 1
XSHORT short short 0 sky130_fd_pr__res_high_po w=2.85 l=1.04
VSHORT short 0 dc 0 ac 1

.control
set num_threads=1

* measure a strip's capacitance to the substrate
ac lin 1 1e6 1e6
let cstrip = -imag(i(VSHORT)) / (2 * pi * 1e6)
set cstrip_value = "$&cstrip"

* read the operating point
op
let cstrip = $cstrip_value
let rstrip = -1 / i(VSTRIP)
let vxp = v(xdut.xamp.xcore.xp)
let vout = v(outp)
let vtail = v(xdut.xamp.xcore.tail)
echo "hand_pair_op: XP $&vxp V, OUTP $&vout V, TAIL $&vtail V"

* sum the 20 fingers of device A (gate XP, drain OUTN)
let gm = 0
let gds = 0
let id = 0
let cgg = 0
let cgd = 0
let cdd = 0
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let gm = gm + @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[gm]
  let gds = gds + @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[gds]
  let id = id + @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[id]
  let cgg = cgg + @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[cgg]
  let cgg = cgg + @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[cgso]
  let cgg = cgg + @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[cgdo]
  let cgg = cgg + @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[cgbo]
  let cgd = cgd + @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[cgdo]
  let cgd = cgd - @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[cgd]
  let cdd = cdd + @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[cdd]
  let cdd = cdd + @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[cgdo]
  let cdd = cdd + @m.xdut.xamp.xcore.xpair.xma{$finger}.msky130_fd_pr__nfet_01v8[capbd]
end

* The kit reports cgg, cgd and cdd without overlap and junction, and cgd as dQg/dVd, so both are added back above.
let gm_ms = gm * 1e3
let gds_us = gds * 1e6
let id_ua = id * 1e6
let ro = 1 / gds
echo "hand_pair_op: device A (20 fingers) id = $&id_ua uA, gm = $&gm_ms mS, gds = $&gds_us uS, ro = $&ro ohm"

* split the gate and drain capacitance as the two-node model does
let cgs = cgg - cgd
let cout = cdd - cgd
let cgg_ff = cgg * 1e15
let cgd_ff = cgd * 1e15
let cgs_ff = cgs * 1e15
let cdd_ff = cdd * 1e15
let cout_ff = cout * 1e15
echo "hand_pair_op: Cgg = $&cgg_ff fF, Cgd = $&cgd_ff fF, Cgs with Cgb = $&cgs_ff fF, Cdd = $&cdd_ff fF, Cout = $&cout_ff fF"

* resistors from strips
* RL is 4 strips and 2 in parallel, R1 2 strips and 4 in parallel, R2 14 strips and a pair in parallel.
let rl = (4 + 1 / 2) * rstrip
let r1 = (2 + 1 / 4) * rstrip
let r2 = (14 + 1 / 2) * rstrip
let rout = 1 / (1 / rl + gds)
let cstrip_ff = cstrip * 1e15
echo "hand_pair_op: strip $&rstrip ohm and $&cstrip_ff fF, RL = $&rl ohm, R1 = $&r1 ohm, R2 = $&r2 ohm, RL||ro = $&rout ohm"

* loop gain, T = gm (RL||ro) R1 / ((RL||ro) + R1 + R2)
let t = gm * rout * r1 / (rout + r1 + r2)
let t_bench = 0.68756
let t_error = 100 * (t - t_bench) / t_bench
echo "hand_pair_op: model T = $&t, loop.abeta = $&t_bench, difference $&t_error %"

* two-node GBW, first with the pair alone, then with each strip chain's capacitance split evenly onto its two ends
* A parallel group adds a fraction of a strip's resistance but each of its strips' capacitance,
* so the chains hold 6 (R1), 16 (R2) and 6 (RL) strips, as the char deck counts them.
let gbw_bench = 2.6332
let g1 = 1 / r1
let g2 = 1 / r2
let gl = 1 / rout
let cload = 50e-15
foreach strips 0 1
  if $strips = 0
    set label = "pair capacitance alone"
  else
    set label = "strip capacitance added"
  end
  let cx = cgs + cgd + {$strips} * (6 + 16) / 2 * cstrip
  let cy = cout + cload + cgd + {$strips} * (6 + 16) / 2 * cstrip
  let a0 = (g1 + g2) * (gl + g2) - g2 * (g2 + gm)
  let a1 = cx * (gl + g2) + cy * (g1 + g2) + cgd * (2 * g2 + gm)
  let a2 = cx * cy - cgd * cgd
  let num = g2 + gm
  let h_dc = num / (r1 * a0)
  let power = num * num
  let qa = power * a2 * a2
  let qb = power * a1 * a1 - 2 * power * a0 * a2 - 2 * a0 * a0 * cgd * cgd
  let qc = power * a0 * a0
  let root = sqrt(qb * qb + 4 * qa * qc)
  if qb >= 0
    let u = 2 * qc / (qb + root)
  else
    let u = (root - qb) / (2 * qa)
  end
  let f3db_mhz = sqrt(u) / (2 * pi) / 1e6
  let gbw_ghz = h_dc * f3db_mhz / 1e3
  let gbw_error = 100 * (gbw_ghz - gbw_bench) / gbw_bench
  echo "hand_pair_op: model, $label, H_DC = $&h_dc, f3db = $&f3db_mhz MHz, GBW = $&gbw_ghz GHz, ac.gbw_ghz = $&gbw_bench, difference $&gbw_error %"
end

* compare with the bench figures, GBW with strip capacitance
if abs(t_error) > 2
  echo "hand_pair_op: FAIL, model T more than 2 % from loop.abeta"
  quit 1
end
if abs(gbw_error) > 15
  echo "hand_pair_op: FAIL, model GBW more than 15 % from ac.gbw_ghz"
  quit 1
end
echo "hand_pair_op: pass"
quit 0
.endc
.end
