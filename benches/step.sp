* step: 2 mV differential step response of pfbamp, 50 fF per output
*
* Inputs at VCM = 1.377 V (benches/vcm.sp at tt), or with cm_scale = 1 at
* that level scaled by VDD/1.8. VD = INP - INN steps from 0 to 2 mV, split
* +-1/2, through rs in series with each pin, passing half-way at 1 ns.
* The response is OUTP - OUTN less its value at VD = 0, and its final value
* comes from an operating point at VD = 2 mV. Prints overshoot_pct, settle_ns
* (from the edge until the response last leaves 1 % of its final value) and
* rise_ns (10 to 90 %). A response still outside the band at the end of the
* run gives the run's length after the edge, 25 ns.

.param cm_scale = 0
.param scaled = {cm_scale}
.param vcm = {1.377 * (1 + scaled * (vdd / 1.8 - 1))}
.param rs = 0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vcm cm 0 {vcm}
Vd vd 0 pulse(0 2m 0.995n 10p 10p 1 2)
Ep inp_source cm vd 0 0.5
En inn_source cm vd 0 -0.5

* Keep 1 mohm in series at rs = 0, where ngspice would warn and put in
* 1e-12 ohm.
Rsp inp_source inp {max(rs, 1m)}
Rsn inn_source inn {max(rs, 1m)}
Xdut inp inn outp outn pd vdd vss pfbamp
Cp outp vss 50f
Cn outn vss 50f

.control
  set num_threads=1

  * final value, VD = 2 mV
  alter vd pulse = [ 2m 2m 0 10p 10p 1 2 ]
  let solved = 0
  op
  let solved = length(v(outp))
  if solved = 0
    echo "step: no operating point at VD = 2 mV"
    quit 1
  end
  let high = v(outp) - v(outn)
  set high_s = $&high

  * start value, VD = 0
  alter vd pulse = [ 0 0 0 10p 10p 1 2 ]
  let solved = 0
  op
  let solved = length(v(outp))
  if solved = 0
    echo "step: no operating point at VD = 0"
    quit 1
  end
  let low = v(outp) - v(outn)
  set low_s = $&low

  * refuse an output that does not rise with INP
  let final = ($high_s) - ($low_s)
  if final <= 0
    echo "step: OUTP - OUTN moves by $&final V for a 2 mV step; the final value is not positive"
    quit 1
  end
  set final_s = $&final

  * step at 1 ns, 25 ns after it on 20 ps steps
  alter vd pulse = [ 0 2m 0.995n 10p 10p 1 2 ]
  let t_end = 0
  tran 20p 26n 0 20p
  let t_end = time[length(time) - 1]

  * refuse a run that stopped early
  if t_end < 25.999n
    echo "step: the transient stopped at $&t_end s, before 26 ns"
    quit 1
  end
  let final = $final_s
  let response = v(outp) - v(outn) - ($low_s)
  let n = length(time)

  * overshoot, never negative
  let peak = vecmax(response)
  let overshoot_pct = 100 * (peak - final) / final
  if overshoot_pct < 0
    let overshoot_pct = 0
  end

  * last sample outside 1 % of the final value
  let outside = abs(response - final) gt 0.01 * final
  let ix = vector(n)
  let last = vecmax(outside * ix)

  * A response still outside the band at the end has not settled within
  * the run, so settle_ns is longer than the run after the edge. Print that
  * length, a lower bound, so that the row fails on a figure.
  if outside[n - 1] > 0
    echo "step: the response ends outside 1 % of its final value; settle_ns is longer than the run"
    let settle_ns = (time[n - 1] - 1n) * 1e9
  else
    * interpolate the band's crossing between the last sample outside and the next
    let band = 0.01 * final
    let error_out = abs(response[last] - final)
    let error_in = abs(response[last + 1] - final)
    let crossing = time[last] + (time[last + 1] - time[last]) * (error_out - band) / (error_out - error_in)
    let settle_ns = (crossing - 1n) * 1e9
  end

  * rise from 10 to 90 % of the final value
  let level10 = 0.1 * final
  let level90 = 0.9 * final
  let t10 = 0
  let t90 = 0
  meas tran t10 when response = level10 rise = 1
  meas tran t90 when response = level90 rise = 1
  if t90 <= t10
    echo "step: the response does not rise from 10 to 90 % of its final value"
    quit 1
  end
  let rise_ns = (t90 - t10) * 1e9

  echo "overshoot_pct = $&overshoot_pct"
  echo "settle_ns = $&settle_ns"
  echo "rise_ns = $&rise_ns"
  quit 0
.endc
.end
