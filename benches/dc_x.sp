* dc: DC gain of pfbamp over amp_open, the gain enhancement
*
* amp_pfb and amp_open, each fed by its own bias_cgm, see the same inputs,
* VCM = 1.377 V (benches/vcm.sp at tt), or with cm_scale = 1 that level
* scaled by VDD/1.8, with a differential VD split evenly. Each gain is
* the slope of OUTP - OUTN over VD = -1 to +1 mV.
* amp_pfb is pfbamp without its bias, so with layouts of the gain cells
* and none of the top cell this reads them extracted.
* Prints h_dc, a_dc and gain_enh_db = 20 log10(h_dc / a_dc).

* Shunt every node by 1 Tohm: an extracted amp_open holds pieces joined
* only by near-open wire resistors, where ngspice's dynamic gmin stepping
* fails and true gmin stepping takes minutes a point. The gain does not
* move (h_dc 14.1955 against 14.1954 at tt).
.option rshunt = 1e12

.param cm_scale = 0
.param scaled = {cm_scale}
.param vcm = {1.377 * (1 + scaled * (vdd / 1.8 - 1))}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vcm cm 0 {vcm}
Vd vd 0 0
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5

* closed loop, own bias
Xbias nbias ncas pd vdd vss bias_cgm
Xdut inp inn outp outn nbias ncas pd vdd vss amp_pfb

* open loop, own bias
Xbiaso nbiaso ncaso pd vdd vss bias_cgm
Xopen inp inn outpo outno nbiaso ncaso pd vdd vss amp_open

.control
  set num_threads=1
  * sweep the differential input
  let solved = 0
  dc vd -1m 1m 1m
  * refuse a run without a solution
  let solved = length(v(outp))
  if solved = 0
    echo "dc: no DC sweep"
    quit 1
  end
  let vo = v(outp) - v(outn)
  let voo = v(outpo) - v(outno)
  let h_dc = (vo[2] - vo[0]) / 2m
  let a_dc = (voo[2] - voo[0]) / 2m
  * refuse a gain that is not positive
  if h_dc <= 0
    echo "dc: closed-loop gain is not positive"
    quit 1
  end
  if a_dc <= 0
    echo "dc: open-loop gain is not positive"
    quit 1
  end
  let gain_enh_db = 20 * log10(h_dc / a_dc)
  echo "h_dc = $&h_dc"
  echo "a_dc = $&a_dc"
  echo "gain_enh_db = $&gain_enh_db"
  quit 0
.endc
.end
