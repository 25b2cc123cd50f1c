vco4488 bleed current against lo amplitude, cap 4, vtune 0.6 V
.param cap=4 tail=8 tune=0.6 idle=0 enable=1 seed=1m
.include benches/rig.sp
.include benches/codes.sp

.save v(lop) v(lon) i(v.xload.vbleedp) i(v.xload.vbleedn)

* a mean current, so the step and tolerance of the bleed bench
.option reltol=1e-3

.control
* enable low, then the tail code of the run
* with enable low nothing moves, so that case takes the short, coarse run of the idle bench
foreach case 0 1
  if $case = 0
    alterparam enable = 0
  else
    alterparam enable = 1
  end
  reset
  if $case = 0
    tran 20p 40n 0 40p
    let lo = v(lop) - v(lon)
    meas tran bleedp avg i(v.xload.vbleedp) from=30n to=40n
    meas tran bleedn avg i(v.xload.vbleedn) from=30n to=40n
    meas tran lo_max max lo from=30n to=40n
    meas tran lo_min min lo from=30n to=40n
  else
    tran 2p 146n 0 8p
    let lo = v(lop) - v(lon)
    meas tran cycle_start when lo=0 rise=1 td=135n
    meas tran cycle_stop when lo=0 rise=41 td=135n
    meas tran bleedp avg i(v.xload.vbleedp) from=$&cycle_start to=$&cycle_stop
    meas tran bleedn avg i(v.xload.vbleedn) from=$&cycle_start to=$&cycle_stop
    meas tran lo_max max lo from=$&cycle_start to=$&cycle_stop
    meas tran lo_min min lo from=$&cycle_start to=$&cycle_stop
  end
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
