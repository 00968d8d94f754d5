* hysteresis: up and down sweep of pfbamp's closed loop
*
* Inputs centred on VCM = 1.377 V (benches/vcm.sp at tt); VD = INP - INN
* ramps from -100 to +100 mV in 10 us and back in 10 us, read every 2 mV.
* A latch (T > 1) follows one stable branch up and the other down, so the
* two sweeps part between its folds. Prints hyst_mv, the largest
* difference of OUTP - OUTN between the sweeps at one VD, and least_gain,
* the least slope of OUTP - OUTN over VD in either sweep. With rs > 0 each
* input is driven through rs ohm, a driver's output resistance.

.param vcm = 1.377
.param rs = 0

* The ramp stands in for a DC sweep. In the kit's HSPICE mode Newton's
* method failed from the point before at every step of a .dc sweep, and
* source stepping took 0.35 s a point. At 20 mV/us the output lags by
* about 0.25 mV a sweep, so a circuit without hysteresis reads about
* 0.5 mV.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vcm cm 0 {vcm}
Vd vd 0 pwl(0 -0.1 10u 0.1 20u -0.1)
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5

* driver resistance, 1 mohm at rs = 0
Rsp srcp inp {max(rs, 1m)}
Rsn srcn inn {max(rs, 1m)}
Xdut inp inn outp outn pd vdd vss pfbamp

.control
  set num_threads=1
  * ramp up, then down, on a 10 ns grid
  let points = 0
  tran 10n 20u 0 100n
  linearize
  let dv = v(outp) - v(outn)
  let points = length(dv)

  * refuse a run of the wrong length
  if points ne 2001
    echo "hysteresis: the ramp has the wrong number of points"
    quit 1
  end

  * compare at each VD, up at k, down at 100 - k
  let worst = 0
  let least = 1e9
  let k = 0
  while k <= 100
    let up = dv[k * 10]
    let dn = dv[2000 - k * 10]
    let diff = abs(up - dn)
    if diff > worst
      let worst = diff
    end
    if k > 0
      let slope_up = (up - dv[(k - 1) * 10]) / 2m
      let slope_dn = (dn - dv[2000 - (k - 1) * 10]) / 2m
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
