pfbamp offset sigma at tt against Pelgrom's law and the thesis's offset factor
* Bench figure: offset.vos_mv, sigma of 40 samples at tt = 1.2519 mV, mean -0.367 mV, on the schematic
* (signoff sim signoff/pfbamp_sky130.toml offset --schematic --samples 40, commit 1a2b9f5).
* Kit mismatch terms, per instance:
*   nfet_01v8 VT: 3.356 mV / sqrt(W L) times the delvto size factor, no beta term
*   res_high_po body: 2.06 % / sqrt(w l), head: 6.3 % / sqrt(w)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/sky130/amp_core.spice
.include views/sky130/amp_pfb.spice
.include views/sky130/bias_cgm.spice
.include views/sky130/pfbamp.spice
.temp 27

* servo as in benches/offset.sp
Vdd vdd 0 1.8
Vss vss 0 0
Vpd pd 0 0
Vcm cm 0 1.377
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Xdut inp inn outp outn pd vdd vss pfbamp
Es vd 0 outn outp 1e4

.control
set num_threads=1
set nfet = ".msky130_fd_pr__nfet_01v8"
set delvto = "[delvto]"
op
let vos0 = v(vd)

* read one pair finger and one load strip
let gm_side = 20 * @m.xdut.xamp.xcore.xpair.xma1.msky130_fd_pr__nfet_01v8[gm]
let rbody = @r.xdut.xamp.xcore.xres.xrp1.rbody[resistance]
let rhead = @r.xdut.xamp.xcore.xres.xrp1.rhead[resistance]
let strip = rbody + rhead
let i_rl = @r.xdut.xamp.xcore.xres.xrp1.rbody[i]

* pair VT mismatch, 20 fingers of 6/0.25 a side
let size = (0.008 * 8 / 0.25 + 0.992) * (0.035 * 7 / 6 + 0.965) * (0.001 * 56 / 1.5 + 0.999)
let sig_finger = 3.356e-3 / sqrt(1.5) * size
let sig_pair = sig_finger * sqrt(2 / 20)

* load mismatch, 4.5 strips a side, as a drain current error
* A group of n strips in parallel is 1/n of a strip, with 1/n^3 of one strip's variance,
* so RL (4 strips and 2 in parallel) has 4 + 1/8 strips' variance on a value of 4.5 strips.
let sig_strip = sqrt((rbody * 0.0206 / sqrt(2.85 * 1.04))^2 + (rhead * 0.063 / sqrt(2.85))^2) / strip
let sig_rl = sig_strip * sqrt(2 * (4 + 1 / 8)) / 4.5
let vos_rl = i_rl / gm_side * sig_rl

* R1/R2 ratio mismatch, 2.25 and 14.5 strips a side
* R1 (2 strips and 4 in parallel) has 2 + 1/64 strips' variance on a value of 2.25 strips,
* and R2 (14 strips and a pair in parallel) 14 + 1/8 on a value of 14.5 strips.
let sig_ratio = sig_strip * sqrt(2 * ((2 + 1 / 64) / 2.25^2 + (14 + 1 / 8) / 14.5^2))
let vos_r12 = abs(v(outp) - v(inp)) * (2.25 / 16.75) * sig_ratio

* refer to the input, thesis equation (3.67) with beta = R1/R2
let gmr2 = gm_side * 14.5 * strip
let factor = (1 + 2.25 / 14.5) * gmr2 / (1 + gmr2)
let sigma = sqrt((factor * sig_pair)^2 + (factor * vos_rl)^2 + vos_r12^2)
let sigma_mv = sigma * 1e3
let pair_mv = factor * sig_pair * 1e3
let rl_mv = factor * vos_rl * 1e3
let r12_mv = vos_r12 * 1e3
let finger_mv = sig_finger * 1e3
let strip_pct = sig_strip * 100
echo "hand_offset: one finger sigma(VT) = $&finger_mv mV, one strip sigma(R)/R = $&strip_pct %"
echo "hand_offset: offset factor (1 + R1/R2) gm R2 / (1 + gm R2) = $&factor with gm R2 = $&gmr2"
echo "hand_offset: input-referred sigma, pair $&pair_mv mV, load $&rl_mv mV, R1/R2 $&r12_mv mV"
echo "hand_offset: total $&sigma_mv mV by hand, bench 1.2519 mV over 40 samples"

* keep the figures across plots
set vos0 = $&vos0
set factor = $&factor
set sigma_mv = $&sigma_mv
let rl_step = rbody + 0.045 * strip
set rl_step = $&rl_step
let hand_rl = factor * i_rl * 0.01 / gm_side * 1e3
set hand_rl = $&hand_rl

* raise VT of every A finger by 2 mV
foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alter @m.xdut.xamp.xcore.xpair.xma$f$nfet$delvto = 2m
end
op
let dvos_vt = (v(vd) - $vos0) / 2m
set dvos_vt = $&dvos_vt
echo "hand_offset: 2 mV on A moves VOS by $dvos_vt x 2 mV, by hand +$factor x 2 mV"

* restore A and lengthen the OUTP load by 1 %
foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alter @m.xdut.xamp.xcore.xpair.xma$f$nfet$delvto = 0
end
alter @r.xdut.xamp.xcore.xres.xrp1.rbody[resistance] = $rl_step
op
let dvos_rl = (v(vd) - $vos0) * 1e3
echo "hand_offset: 1 % more RL on OUTP moves VOS by $&dvos_rl mV, by hand +$hand_rl mV"

* compare, 25 % covers the spread of a 40-sample sigma
let fail = 0
if abs($dvos_vt / $factor - 1) > 0.05
  echo "hand_offset: FAIL, the pair's offset gain is more than 5 % from the thesis's factor or has the wrong sign"
  let fail = 1
end
if abs(dvos_rl / $hand_rl - 1) > 0.1
  echo "hand_offset: FAIL, the load's offset is more than 10 % from the hand value or has the wrong sign"
  let fail = 1
end
if abs($sigma_mv / 1.2519 - 1) > 0.25
  echo "hand_offset: FAIL, the hand sigma is more than 25 % from the bench's"
  let fail = 1
end
if fail > 0
  quit 1
end
echo "hand_offset: pass"
quit 0
.endc
.end
