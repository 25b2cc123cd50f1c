vco4488 common-mode loop, loop gain broken at PCTL
.include cells/vco_tail.sp
.include cells/vco_buffer.sp
.include cells/vco_cmloop.sp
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

* the inductor closes the loop for the operating point and opens it for ac
xbuf tp tn lop lon vbbuf pctl_buf nb nc vdd 0 vco_buffer
xcm lop lon pctl_ota nb nc vdd 0 vco_cmloop
xload lop lon vddq 0 mixer_quad
xwlop lop 0 cparasitic c=10f
xwlon lon 0 cparasitic c=10f
lbreak pctl_ota pctl_buf 1e9
cinject pctl_buf inject 1
vinject inject 0 dc 0 ac 1

.control
ac dec 20 1 10g
let loop = -v(pctl_ota) / v(pctl_buf)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_gain_db find loop_db at=10
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
let unity_gain_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + phase_at_unity
print loop_gain_db unity_gain_mhz phase_margin_deg
.endc

.end
