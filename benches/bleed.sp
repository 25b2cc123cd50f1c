vco4488 mixer bleed current with the quad loaded, cap 4, tail 8, vtune 0.6 V
.param cap=4 tail=8 tune=0.6 idle=0 enable=1 seed=1m
.include benches/rig.sp
.include benches/codes.sp

* the bleed is a mean current, so it takes trapezoidal steps of up to 20 ps at the default relative
* tolerance, which read within 0.03 points of gear at 8 ps in 55 to 60 % of its time
.option reltol=1e-3 method=trap
.tran 2p 321n 0 20p
.save v(lop) v(lon) i(v.xload.vbleedp) i(v.xload.vbleedn) v(xload.srcp) v(xload.srcn) i(v.xload.vgmp) i(v.xload.vgmn)

.control
run
let lo = v(lop) - v(lon)

* 40 whole lo cycles from 310 ns, because a draw whose loop rails with EN low leaves that
* rail about 120 ns after the enable edge and then settles with a 40 ns time constant at ss_hot
* they end by 319.5 ns at the slowest corner, so the run stops at 321 ns
meas tran cycle_start when lo=0 rise=1 td=310n
meas tran cycle_stop when lo=0 rise=41 td=310n
meas tran bleedp avg i(v.xload.vbleedp) from=$&cycle_start to=$&cycle_stop
meas tran bleedn avg i(v.xload.vbleedn) from=$&cycle_start to=$&cycle_stop
meas tran sourcep avg v(xload.srcp) from=$&cycle_start to=$&cycle_stop
meas tran sourcen avg v(xload.srcn) from=$&cycle_start to=$&cycle_stop
meas tran vdsp min v(xload.srcp) from=$&cycle_start to=$&cycle_stop
meas tran vdsn min v(xload.srcn) from=$&cycle_start to=$&cycle_stop
meas tran gmp avg i(v.xload.vgmp) from=$&cycle_start to=$&cycle_stop
meas tran gmn avg i(v.xload.vgmn) from=$&cycle_start to=$&cycle_stop
meas tran lo_max max lo from=$&cycle_start to=$&cycle_stop
meas tran lo_min min lo from=$&cycle_start to=$&cycle_stop

let errp = abs(bleedp - 0.5m)
let errn = abs(bleedn - 0.5m)
let bleed_error_pct = 100 * errp / 0.5m
if errn > errp
  let bleed_error_pct = 100 * errn / 0.5m
end
let switch_source_v = sourcep
if sourcen < sourcep
  let switch_source_v = sourcen
end
let gm_vds_v = vdsp
if vdsn < vdsp
  let gm_vds_v = vdsn
end
let lo_vppd = lo_max - lo_min
let gm_current_ma = 1e3 * (gmp + gmn) / 2
print bleed_error_pct switch_source_v gm_vds_v lo_vppd gm_current_ma
.endc

.end
