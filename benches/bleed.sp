vco4488 mixer bleed current with the quad loaded, cap 4, tail 8, vtune 0.6 V
.include cells/vco4488_ind.sp
.include cells/vco4488.sp
.include benches/mixer_quad.sp

* supplies and references
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vtune vtune_s 0 0.6
rtune vtune_s vtune 100
vbvar vbvar_s 0 0.25
rbvar vbvar_s vbvar 100
vbsw vbsw_s 0 0.9
rbsw vbsw_s vbsw 100
vbbuf vbbuf_s 0 0.8
rbbuf vbbuf_s vbbuf 100
iref 0 iref 50u
rref iref 0 1meg

* codes and enable
ven en_s 0 pulse(0 {vdd} 2n 100p 100p 1 2)
ren en_s en 100
vhi hi_s 0 {vdd}
rc2 hi_s cap2 100
rt3 hi_s tail3 100
rc1 cap1 0 100
rc0 cap0 0 100
rt2 tail2 0 100
rt1 tail1 0 100
rt0 tail0 0 100

xdut vdd 0 vtune en cap2 cap1 cap0 tail3 tail2 tail1 tail0 iref vbvar vbsw vbbuf lop lon vco4488
xload lop lon vddq 0 mixer_quad

* 1 mV tank imbalance at the enable edge
.ic v(xdut.tp)={vdd+0.5m} v(xdut.tn)={vdd-0.5m}

.tran 2p 70n 0 4p
.save v(lop) v(lon) i(v.xload.vbleedp) i(v.xload.vbleedn) v(xload.srcp) v(xload.srcn)

.control
run
let lo = v(lop) - v(lon)

* 40 whole lo cycles after the loop has settled
meas tran cycle_start when lo=0 rise=1 td=55n
meas tran cycle_stop when lo=0 rise=41 td=55n
meas tran bleedp avg i(v.xload.vbleedp) from=$&cycle_start to=$&cycle_stop
meas tran bleedn avg i(v.xload.vbleedn) from=$&cycle_start to=$&cycle_stop
meas tran sourcep avg v(xload.srcp) from=$&cycle_start to=$&cycle_stop
meas tran sourcen avg v(xload.srcn) from=$&cycle_start to=$&cycle_stop
meas tran vdsp min v(xload.srcp) from=$&cycle_start to=$&cycle_stop
meas tran vdsn min v(xload.srcn) from=$&cycle_start to=$&cycle_stop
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
print bleed_error_pct switch_source_v gm_vds_v lo_vppd
.endc

.end
