vco4488 bleed current against lo amplitude, cap 4, vtune 0.6 V
.param cap=4 tail=8 tune=0.6 idle=0 enable=1 seed=1m
.include benches/rig.sp
.include benches/codes.sp

.tran 2p 150n 0 4p
.save v(lop) v(lon) i(v.xload.vbleedp) i(v.xload.vbleedn)

.control
* enable low, then three lo amplitudes from the tail code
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
  run
  meas tran bleedp avg i(v.xload.vbleedp) from=135n to=150n
  meas tran bleedn avg i(v.xload.vbleedn) from=135n to=150n
  let lo = v(lop) - v(lon)
  meas tran lo_max max lo from=135n to=150n
  meas tran lo_min min lo from=135n to=150n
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
