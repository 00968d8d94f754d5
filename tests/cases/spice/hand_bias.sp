pfbamp supply current, tail current and bias settling at tt against hand sums
* Bench figures at tt, commit b39c3e7, schematic: power.idd_ma = 0.769705 mA from
* signoff sim signoff/pfbamp_sky130.toml loop dc ac power --schematic --samples 0 --corner tt,
* pd.ion_ua = 62.6894 uA and pd.t90_ns = 43.1611 ns from
* signoff sim signoff/pfbamp_sky130.toml pd --schematic --samples 0 --corner tt.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/sky130/amp_core.spice
.include views/sky130/amp_pfb.spice
.include views/sky130/bias_cgm.spice
.include views/sky130/pfbamp.spice
.temp 27

* pfbamp on, inputs at VCM as in benches/power.sp
Vdd vdd 0 1.8
Vss vss 0 0
Vpd pd 0 0
Vcm inp 0 1.377
Vcn inn inp 0
Xdut inp inn outp outn pd vdd vss pfbamp

* copy of the start-up injector at full drive, off the supply
Vgi gi 0 1.8
Vdi di 0 1.8
Xinj di gi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5

.control
set num_threads=1
set pid = ".msky130_fd_pr__pfet_01v8[id]"
set nid = ".msky130_fd_pr__nfet_01v8[id]"
op

* sum the VDD branches
let idd = -i(vdd)
let i_header = 0
foreach f 1 2 3 4 5 6 7 8
  let i_header = i_header + abs(@m.xdut.xamp.xcore.xheader_$f$pid)
end
let i_mp1 = 0
let i_mp2 = 0
let i_mp4 = 0
foreach f 1 2 3 4
  let i_mp1 = i_mp1 + @m.xdut.xbias.xmp1_$f$pid
  let i_mp2 = i_mp2 + @m.xdut.xbias.xmp2_$f$pid
end
foreach f 1 2 3 4 5 6 7 8
  let i_mp4 = i_mp4 + @m.xdut.xbias.xmp4_$f$pid
end
let i_mp3 = @m.xdut.xbias.xmp3_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmp3_2.msky130_fd_pr__pfet_01v8[id]
let i_pull = @m.xdut.xbias.xsu_pull_1.msky130_fd_pr__pfet_01v8[id]
let i_inv = abs(@m.xdut.xbias.xinv_p_1.msky130_fd_pr__pfet_01v8[id])
let i_pdpg = abs(@m.xdut.xbias.xpd_pg_1.msky130_fd_pr__pfet_01v8[id])
let i_sum = i_header + i_mp1 + i_mp2 + i_mp3 + i_mp4 + i_pull + i_inv + i_pdpg
let i_leak = idd - i_sum

* sum the tail's output fingers
let i_tail = 0
foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let i_tail = i_tail + @m.xdut.xamp.xcore.xtail.xmco$f$nid
end

* read the tail's headroom
let mo_vds = @m.xdut.xamp.xcore.xtail.xmo1.msky130_fd_pr__nfet_01v8[vds]
let mo_sat = @m.xdut.xamp.xcore.xtail.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
let mco_vds = @m.xdut.xamp.xcore.xtail.xmco1.msky130_fd_pr__nfet_01v8[vds]
let mco_sat = @m.xdut.xamp.xcore.xtail.xmco1.msky130_fd_pr__nfet_01v8[vdsat]

* predict VDD from MP2: MP1 and MP2 at 1, MP3 at 1/2, MP4 at 2, the tail at 20
let i_design = 49 * i_mp2 / 2 + i_pull

* report currents in uA
let micro = 1e6
let header_ua = i_header * micro
let mp1_ua = i_mp1 * micro
let mp2_ua = i_mp2 * micro
let mp3_ua = i_mp3 * micro
let mp4_ua = i_mp4 * micro
let pull_ua = i_pull * micro
let inv_ua = (i_inv + i_pdpg) * micro
let leak_ua = i_leak * micro
let sum_ma = i_sum * 1e3
let idd_ma = idd * 1e3
let design_ma = i_design * 1e3
let tail_ua = i_tail * micro
let tail10_ua = i_tail / 10 * micro
echo "hand_bias: header (tail) $&header_ua uA, MP1 $&mp1_ua uA, MP2 $&mp2_ua uA, MP3 $&mp3_ua uA, MP4 $&mp4_ua uA"
echo "hand_bias: start-up pull-up $&pull_ua uA, PD inverter and PG switch $&inv_ua uA, rest (leakage) $&leak_ua uA"
echo "hand_bias: branch sum $&sum_ma mA, from the design's ratios $&design_ma mA, VDD current $&idd_ma mA, bench power.idd_ma 0.769705 mA"
echo "hand_bias: tail bottom finger VDS $&mo_vds V over VDSAT $&mo_sat V, cascode finger VDS $&mco_vds V over VDSAT $&mco_sat V"
echo "hand_bias: tail $&tail_ua uA, tail / 10 = $&tail10_ua uA, reference (MP4) $&mp4_ua uA, bench pd.ion_ua 62.6894 uA"

* name one finger of each device group
set inj = "@m.xdut.xbias.xsu_inject_1.msky130_fd_pr__nfet_01v8"
set pull = "@m.xdut.xbias.xsu_pull_1.msky130_fd_pr__pfet_01v8"
set sense = "@m.xdut.xbias.xsu_sense_1.msky130_fd_pr__nfet_01v8"
set pdsu = "@m.xdut.xbias.xpd_su_1.msky130_fd_pr__nfet_01v8"
set pdpg = "@m.xdut.xbias.xpd_pg_1.msky130_fd_pr__pfet_01v8"
set pdng = "@m.xdut.xbias.xpd_ng_1.msky130_fd_pr__nfet_01v8"
set pdncas = "@m.xdut.xbias.xpd_ncas_1.msky130_fd_pr__nfet_01v8"
set pdnbias = "@m.xdut.xbias.xpd_nbias_1.msky130_fd_pr__nfet_01v8"
set mp1 = "@m.xdut.xbias.xmp1_1.msky130_fd_pr__pfet_01v8"
set mp2 = "@m.xdut.xbias.xmp2_1.msky130_fd_pr__pfet_01v8"
set mp3 = "@m.xdut.xbias.xmp3_1.msky130_fd_pr__pfet_01v8"
set mp4 = "@m.xdut.xbias.xmp4_1.msky130_fd_pr__pfet_01v8"
set mn1 = "@m.xdut.xbias.xmn1_1.msky130_fd_pr__nfet_01v8"
set mn2 = "@m.xdut.xbias.xmn2_1.msky130_fd_pr__nfet_01v8"
set mc1 = "@m.xdut.xbias.xmc1_1.msky130_fd_pr__nfet_01v8"
set mc2 = "@m.xdut.xbias.xmc2_1.msky130_fd_pr__nfet_01v8"
set mcas = "@m.xdut.xbias.xmcas_1.msky130_fd_pr__nfet_01v8"
set mo = "@m.xdut.xamp.xcore.xtail.xmo1.msky130_fd_pr__nfet_01v8"
set mco = "@m.xdut.xamp.xcore.xtail.xmco1.msky130_fd_pr__nfet_01v8"
set mr = "@m.xdut.xamp.xcore.xtail.xmr1.msky130_fd_pr__nfet_01v8"
set mcr = "@m.xdut.xamp.xcore.xtail.xmcr1.msky130_fd_pr__nfet_01v8"
set cgg = "[cgg]"
set cgs = "[cgs]"
set cgd = "[cgd]"
set cdg = "[cdg]"
set cdd = "[cdd]"
set cgso = "[cgso]"
set cgdo = "[cgdo]"
set capbd = "[capbd]"
set gm = "[gm]"
set gmbs = "[gmbs]"
set gds = "[gds]"
set vth = "[vth]"

* add up node capacitances at the ON op
* A gate counts cgg and both overlaps, a drain cdd, its overlap and junction,
* and a diode the whole gate-plus-drain charge.
let c_su = $inj$cgg + $inj$cgso + $inj$cgdo
let c_su = c_su + $pull$cdd + $pull$cgdo + $pull$capbd
let c_su = c_su + $sense$cdd + $sense$cgdo + $sense$capbd
let c_su = c_su + $pdsu$cdd + $pdsu$cgdo + $pdsu$capbd
let c_pg = 4 * ($mp1$cgg + $mp1$cgso + $mp1$cgdo) + 2 * ($mp3$cgg + $mp3$cgso + $mp3$cgdo)
let c_pg = c_pg + 8 * ($mp4$cgg + $mp4$cgso + $mp4$cgdo)
let c_pg = c_pg + 4 * ($mp2$cgg + $mp2$cgd + $mp2$cdg + $mp2$cdd + $mp2$cgso + $mp2$capbd)
let c_pg = c_pg + 2 * ($mc2$cdd + $mc2$cgdo + $mc2$capbd) + ($inj$cdd + $inj$cgdo + $inj$capbd)
let c_pg = c_pg + $pdpg$cdd + $pdpg$cgdo + $pdpg$capbd
* MN2 follows NG into R0, so its gate-source charge is discounted by the follower gain.
let r0 = 11 * (@r.xdut.xbias.xr0.xrr1.rbody[resistance] + @r.xdut.xbias.xr0.xrr1.rhead[resistance])
let follow = $mn2$gm / ($mn2$gm + $mn2$gmbs + $mn2$gds + 1 / (22 * r0))
let c_ng = 2 * ($mn1$cgg + $mn1$cgso + $mn1$cgdo)
let c_ng = c_ng + 22 * ($mn2$cgg + follow * $mn2$cgs + (1 - follow) * $mn2$cgso + $mn2$cgdo)
let c_ng = c_ng + 2 * ($mc1$cdd + $mc1$cgdo + $mc1$capbd) + 4 * ($mp1$cdd + $mp1$cgdo + $mp1$capbd)
let c_ng = c_ng + ($sense$cgg + $sense$cgso + $sense$cgdo) + ($pdng$cdd + $pdng$cgdo + $pdng$capbd)
let c_ncas = 2 * ($mc1$cgg + $mc1$cgso + $mc1$cgdo) + 2 * ($mc2$cgg + $mc2$cgso + $mc2$cgdo)
let c_ncas = c_ncas + 20 * ($mco$cgg + $mco$cgso + $mco$cgdo) + 2 * ($mcr$cgg + $mcr$cgso + $mcr$cgdo)
let c_ncas = c_ncas + ($mcas$cgg + $mcas$cgd + $mcas$cdg + $mcas$cdd + $mcas$cgso + $mcas$capbd)
let c_ncas = c_ncas + 2 * ($mp3$cdd + $mp3$cgdo + $mp3$capbd) + ($pdncas$cdd + $pdncas$cgdo + $pdncas$capbd)
let c_nbias = 20 * ($mo$cgg + $mo$cgso + $mo$cgdo) + 2 * ($mr$cgg + $mr$cgso + $mr$cgdo)
let c_nbias = c_nbias + 8 * ($mp4$cdd + $mp4$cgdo + $mp4$capbd) + 2 * ($mcr$cdd + $mcr$cgdo + $mcr$capbd)
let c_nbias = c_nbias + ($pdnbias$cdd + $pdnbias$cgdo + $pdnbias$capbd)

* estimate the start-up phases as C dV / I
* SU charges to the injector's threshold, PG falls by the PMOS threshold,
* then MP1, MP3 and MP4 charge NG, NCAS and NBIAS side by side.
let i_inj = -i(vdi)
let t_su = c_su * $inj$vth / i_pull
let t_pg = c_pg * abs($mp1$vth) / i_inj
let t_ng = c_ng * v(xdut.xbias.ng) / i_mp1
let t_nbias = c_nbias * v(xdut.nbias) / i_mp4
let t_ncas = c_ncas * 0.9 * v(xdut.ncas) / i_mp3
let t_last = max(t_ncas, max(t_ng, t_nbias))
let t90 = t_su + t_pg + t_last
let tau_pg = c_pg / (4 * $mp2$gm)
let tau_ncas = c_ncas / $mcas$gm

* report capacitances in fF and times in ns
let femto = 1e15
let nano = 1e9
let c_su_ff = c_su * femto
let c_pg_ff = c_pg * femto
let c_ng_ff = c_ng * femto
let c_ncas_ff = c_ncas * femto
let c_nbias_ff = c_nbias * femto
let inj_ua = i_inj * micro
let t_su_ns = t_su * nano
let t_pg_ns = t_pg * nano
let t_ng_ns = t_ng * nano
let t_nbias_ns = t_nbias * nano
let t_ncas_ns = t_ncas * nano
let t90_ns = t90 * nano
let tau_pg_ns = tau_pg * nano
let tau_ncas_ns = tau_ncas * nano
echo "hand_bias: node capacitance SU $&c_su_ff fF, PG $&c_pg_ff fF, NG $&c_ng_ff fF, NCAS $&c_ncas_ff fF, NBIAS $&c_nbias_ff fF"
echo "hand_bias: injector at full drive $&inj_ua uA"
echo "hand_bias: SU rise $&t_su_ns ns, PG fall $&t_pg_ns ns, then NG $&t_ng_ns ns, NBIAS $&t_nbias_ns ns, NCAS to 90 % $&t_ncas_ns ns"
echo "hand_bias: small-signal tau PG $&tau_pg_ns ns, NCAS $&tau_ncas_ns ns"
echo "hand_bias: t90 by hand $&t90_ns ns, bench pd.t90_ns 43.1611 ns"

* compare, t90 within 40 % catches a factor of 2 either way
let fail = 0
if abs(sum_ma / idd_ma - 1) > 0.001
  echo "hand_bias: FAIL, the branches miss more than 0.1 % of the VDD current"
  let fail = 1
end
if abs(design_ma / idd_ma - 1) > 0.02
  echo "hand_bias: FAIL, the VDD current is more than 2 % from the design's ratios"
  let fail = 1
end
if abs(idd_ma / 0.769705 - 1) > 0.01
  echo "hand_bias: FAIL, the VDD current is more than 1 % from power.idd_ma"
  let fail = 1
end
if abs(tail10_ua / 62.6894 - 1) > 0.02
  echo "hand_bias: FAIL, a tenth of the tail is more than 2 % from pd.ion_ua"
  let fail = 1
end
if mo_vds < mo_sat
  echo "hand_bias: FAIL, the tail's bottom fingers are in triode"
  let fail = 1
end
if mco_vds < mco_sat
  echo "hand_bias: FAIL, the tail's cascode fingers are in triode"
  let fail = 1
end
if abs(t90_ns / 43.1611 - 1) > 0.4
  echo "hand_bias: FAIL, the hand t90 is more than 40 % from pd.t90_ns"
  let fail = 1
end
if fail > 0
  quit 1
end
echo "hand_bias: pass"
quit 0
.endc
.end
