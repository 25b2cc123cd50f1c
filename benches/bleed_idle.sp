vco4488 mixer bleed current with EN low, cap 4, tail 8, vtune 0.6 V
.param cap=4 tail=8 tune=0.6 idle=0 enable=0 seed=0
.include benches/rig.sp
.include benches/codes.sp

.tran 20p 40n 0 40p
.save i(v.xload.vbleedp) i(v.xload.vbleedn) v(xload.srcp) v(xload.srcn)

.control
run
meas tran bleedp avg i(v.xload.vbleedp) from=30n to=40n
meas tran bleedn avg i(v.xload.vbleedn) from=30n to=40n
meas tran sourcep avg v(xload.srcp) from=30n to=40n
meas tran sourcen avg v(xload.srcn) from=30n to=40n
let errp = abs(bleedp - 0.5m)
let errn = abs(bleedn - 0.5m)
let bleed_idle_error_pct = 100 * errp / 0.5m
if errn > errp
  let bleed_idle_error_pct = 100 * errn / 0.5m
end
let idle_source_v = sourcep
if sourcen < sourcep
  let idle_source_v = sourcen
end
print bleed_idle_error_pct idle_source_v
.endc
.end
