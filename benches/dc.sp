* dc: DC gain of pfbamp over amp_open, the gain enhancement
*
* pfbamp and amp_open (fed by its own bias_cgm) see the same inputs,
* VCM = 1.377 V (benches/vcm.sp at tt), or with cm_scale = 1 that level
* scaled by VDD/1.8, with a differential VD split evenly. Each gain is
* the slope of OUTP - OUTN over VD = -1 to +1 mV.
* Prints h_dc, a_dc and gain_enh_db = 20 log10(h_dc / a_dc).

* Take one gmin step and then source steps, as the loop bench does:
* dynamic gmin stepping fails on the extracted pfbamp, and true gmin
* stepping took three times as long to the same solution.
.options itl1=300 itl2=200 gminsteps=1 srcsteps=50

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

* closed loop
Xdut inp inn outp outn pd vdd vss pfbamp

* open loop, own bias
Xbias nbias ncas pd vdd vss bias_cgm
Xopen inp inn outpo outno nbias ncas pd vdd vss amp_open

.control
  set num_threads=1
  * sweep the differential input
  let solved = 0
  dc vd -1m 1m 2m
  * refuse a run without a solution
  let solved = length(v(outp))
  if solved = 0
    echo "dc: no DC sweep"
    quit 1
  end
  let vo = v(outp) - v(outn)
  let voo = v(outpo) - v(outno)
  let h_dc = (vo[1] - vo[0]) / 2m
  let a_dc = (voo[1] - voo[0]) / 2m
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
