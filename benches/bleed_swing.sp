vco4488 bleed current against lo amplitude, cap 4, vtune 0.6 V
.param cap=4 tail=8 tune=0.6 idle=0 enable=1 seed=1m
.include benches/rig.sp
.include benches/codes.sp

.save v(lop) v(lon) i(v.xload.vbleedp) i(v.xload.vbleedn)

* a mean current, so the step and tolerance of the bleed bench
.option reltol=1e-3

.control
* enable low, then three lo amplitudes from the tail code
* with enable low nothing moves, so that case takes the short, coarse run of the idle bench
foreach case 0 1 2 3
  if $case = 0
    alterparam enable = 0
  else
    alterparam enable = 1
  end
  if $case = 1
    alterparam tail = 0
  end
  if $case = 2
    alterparam tail = 8
  end
  if $case = 3
    alterparam tail = 15
  end
  reset
  if $case = 0
    tran 20p 40n 0 40p
    set from = 30n
    set to = 40n
  else
    tran 2p 150n 0 6p
    set from = 135n
    set to = 150n
  end
  meas tran bleedp avg i(v.xload.vbleedp) from=$from to=$to
  meas tran bleedn avg i(v.xload.vbleedn) from=$from to=$to
  let lo = v(lop) - v(lon)
  meas tran lo_max max lo from=$from to=$to
  meas tran lo_min min lo from=$from to=$to
  let errp = abs(bleedp - 0.5m)
  let errn = abs(bleedn - 0.5m)
  let bleed_error_pct = 100 * errp / 0.5m
  if errn > errp
    let bleed_error_pct = 100 * errn / 0.5m
  end
  let lo_vppd = lo_max - lo_min
  print lo_vppd bleed_error_pct
end
.endc
.end
