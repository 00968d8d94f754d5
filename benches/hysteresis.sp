* hysteresis: up and down DC sweep of pfbamp's closed loop
*
* Inputs centred on VCM = 1.367 V (benches/vcm.sp at tt); VD = INP - INN
* sweeps from -100 to +100 mV and back in 2 mV steps. Each sweep starts
* every point from the one before. A latch (T > 1) shows in two ways:
* the sweeps part between the folds, or Newton lands on the unstable
* middle branch, where OUTP - OUTN falls as VD rises. Prints hyst_mv,
* the largest difference of OUTP - OUTN between the sweeps at one VD,
* and least_gain, the least slope of OUTP - OUTN over VD in either sweep.

.param vcm = 1.367

* Gmin stepping at each sweep point took 0.3 s a point and left up to
* 0.2 mV of solver error between the sweeps; plain Newton from the point
* before converges at every point.
.options gminsteps=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vcm cm 0 {vcm}
Vd vd 0 0
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Xdut inp inn outp outn pd vdd vss pfbamp

.control
  set num_threads=1
  * sweep up, then down
  dc vd -0.1 0.1 2m
  let up = v(outp) - v(outn)
  set up_plot = $curplot
  dc vd 0.1 -0.1 -2m
  let dn = v(outp) - v(outn)
  let upv = {$up_plot}.up
  let n = length(dn)

  * refuse sweeps of unequal length
  if n ne length(upv)
    echo "hysteresis: the sweeps have unequal lengths"
    quit 1
  end

  * compare at each VD, the down sweep read backwards
  let worst = 0
  let least = 1e9
  let k = 0
  while k < n
    let diff = abs(upv[k] - dn[n - 1 - k])
    if diff > worst
      let worst = diff
    end
    if k > 0
      let slope_up = (upv[k] - upv[k - 1]) / 2m
      let slope_dn = (dn[n - 1 - k] - dn[n - k]) / 2m
      if slope_up < least
        let least = slope_up
      end
      if slope_dn < least
        let least = slope_dn
      end
    end
    let k = k + 1
  end
  let hyst_mv = worst * 1e3
  let least_gain = least
  echo "hyst_mv = $&hyst_mv"
  echo "least_gain = $&least_gain"
  quit 0
.endc
.end
