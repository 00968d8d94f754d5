* ac: closed-loop gain-bandwidth product of pfbamp, 50 fF per output
*
* amp_pfb is fed by its own bias_cgm, as inside pfbamp.
* Inputs at VCM = 1.377 V (benches/vcm.sp at tt), or with cm_scale = 1
* at that level scaled by VDD/1.8, driven by +-1/2 of a unit AC source.
* Reads the DC gain H_DC of OUTP - OUTN at 1 kHz, finds the -3 dB
* frequency and prints gbw_ghz = H_DC * f3db.

.param cm_scale = 0
.param scaled = {cm_scale}
.param vcm = {1.377 * (1 + scaled * (vdd / 1.8 - 1))}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vcm cm 0 {vcm}
Vd vd 0 0 ac 1
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Xbias nbias ncas pd vdd vss bias_cgm
Xdut inp inn outp outn nbias ncas pd vdd vss amp_pfb
Cp outp vss 50f
Cn outn vss 50f

.control
  set num_threads=1
  * sweep from 1 kHz to 100 GHz
  let solved = 0
  ac dec 40 1k 100g
  * refuse a run without a solution
  let solved = length(v(outp))
  if solved = 0
    echo "ac: no AC solution"
    quit 1
  end
  let h = mag(v(outp) - v(outn))
  let h_dc = h[0]
  let h3 = h_dc / sqrt(2)
  let f3db = 0
  meas ac f3db when h = h3 fall = 1
  * refuse a response with no -3 dB point
  if f3db <= 0
    echo "ac: no -3 dB point below 100 GHz"
    quit 1
  end
  let gbw_ghz = h_dc * f3db / 1e9
  let f3db_mhz = f3db / 1e6
  echo "h_dc_ac = $&h_dc"
  echo "f3db_mhz = $&f3db_mhz"
  echo "gbw_ghz = $&gbw_ghz"
  quit 0
.endc
.end
