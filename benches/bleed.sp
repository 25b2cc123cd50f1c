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
* most draws settle within 170 ns of the enable edge, but one whose loop rails with EN low leaves
* that rail about 120 ns after the edge and settles with a 40 ns time constant at ss_hot, so the
* run pauses at 181 ns and goes on to 321 ns only when the bleed still moves between two windows
stop when time > 181n
run
let lo = v(lop) - v(lon)

* 40 whole lo cycles from 140 ns and from 170 ns, which end by 179.5 ns at the slowest corner
meas tran early_start when lo=0 rise=1 td=140n
meas tran early_stop when lo=0 rise=41 td=140n
meas tran earlyp avg i(v.xload.vbleedp) from=$&early_start to=$&early_stop
meas tran earlyn avg i(v.xload.vbleedn) from=$&early_start to=$&early_stop
meas tran cycle_start when lo=0 rise=1 td=170n
meas tran cycle_stop when lo=0 rise=41 td=170n
meas tran latep avg i(v.xload.vbleedp) from=$&cycle_start to=$&cycle_stop
meas tran laten avg i(v.xload.vbleedn) from=$&cycle_start to=$&cycle_stop

* at ss_hot, nominal and in 12 draws, the change between the windows was 0.13 to 0.21 points
* while the later one read within 0.06 points of a window from 310 ns, so a change of up to
* 0.3 points leaves the later window settled; a railed draw changes by several points
let settling_pct = 100 * abs(latep - earlyp) / 0.5m
if abs(laten - earlyn) > abs(latep - earlyp)
  let settling_pct = 100 * abs(laten - earlyn) / 0.5m
end
let window_ns = 170
if settling_pct > 0.3
  delete all
  resume
  let lo = v(lop) - v(lon)
  meas tran cycle_start when lo=0 rise=1 td=310n
  meas tran cycle_stop when lo=0 rise=41 td=310n
  let window_ns = 310
end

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
print bleed_error_pct switch_source_v gm_vds_v lo_vppd gm_current_ma settling_pct window_ns
.endc

.end
