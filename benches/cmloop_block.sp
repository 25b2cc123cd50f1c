vco_cmloop replica bleed drop against the reference drop, loop closed through the buffer, EN low
.include cells/vco_tail.sp
.include cells/vco_buffer.sp
.include benches/mixer_quad.sp

* supplies and references
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vbbuf vbbuf_s 0 0.8
rbbuf vbbuf_s vbbuf 100
iref 0 iref 50u
rref iref 0 1meg

* tail for nb and nc, enable low, code 8
ven en 0 0
vhi hi_s 0 {vdd}
rt3 hi_s tail3 100
rt2 tail2 0 100
rt1 tail1 0 100
rt0 tail0 0 100
xtail tailout en tail3 tail2 tail1 tail0 iref nb nc vdd 0 vco_tail
rtailout vdd tailout 1k

* tank nodes held at the supply
rtp vdd tp 100
rtn vdd tn 100

* the loop drives the buffer's lo bias resistors, which carry its level to the quad and the replica
xbuf tp tn lop lon lobias vbbuf nb vdd 0 vco_buffer
xcm lop lon lobias nb nc vdd 0 vco_cmloop
xload lop lon vddq 0 mixer_quad
xwlop lop 0 cparasitic c=10f
xwlon lon 0 cparasitic c=10f

.control
op
let replica_drop = v(vdd) - v(xcm.rs)
let reference_drop = v(vdd) - v(xcm.rf)
let bleed_match_pct = 100 * (replica_drop / reference_drop - 1)
let quad_bleed_pct = 100 * ((i(v.xload.vbleedp) + i(v.xload.vbleedn)) / 1m - 1)
let lobias_v = v(lobias)
let ctl_v = v(xcm.ctl)
print bleed_match_pct quad_bleed_pct lobias_v ctl_v replica_drop reference_drop
.endc

.end
