* pair_offset: gate-source voltage difference of pair_abba
*
* Each device is diode-connected and carries 313 uA from an ideal source,
* its current in pfbamp at tt, with S on VSS. Prints dvgs_mv, the signed
* V(GA) - V(GB): positive when device A needs the larger gate-source
* voltage for the same current.

.param idevice = 313u
Vdd vdd 0 {vdd}
Vss vss 0 0
Ia 0 ga {idevice}
Ib 0 gb {idevice}
Xdut ga gb ga gb vss vss pair_abba

.control
  set num_threads=1
  * solve the operating point
  let solved = 0
  op
  * refuse a run without a solution
  let solved = length(v(ga))
  if solved = 0
    echo "pair_offset: no operating point"
    quit 1
  end
  let vga = v(ga) - v(vss)
  let vgb = v(gb) - v(vss)

  * refuse a device that does not carry its current below the supply
  if vga <= 0
    echo "pair_offset: V(GA) is $&vga V, not above VSS"
    quit 1
  end
  if vgb <= 0
    echo "pair_offset: V(GB) is $&vgb V, not above VSS"
    quit 1
  end
  if vga >= v(vdd)
    echo "pair_offset: V(GA) is $&vga V, not below VDD"
    quit 1
  end
  if vgb >= v(vdd)
    echo "pair_offset: V(GB) is $&vgb V, not below VDD"
    quit 1
  end

  let dvgs_mv = (vga - vgb) * 1e3
  echo "dvgs_mv = $&dvgs_mv"
  quit 0
.endc
.end
