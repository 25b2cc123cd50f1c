vco_buffer small-signal gain from the tank to the quad's gates at 4488 MHz
.include cells/vco_tail.sp
.include benches/mixer_quad.sp

* supplies and references
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vbbuf vbbuf_s 0 0.8
rbbuf vbbuf_s vbbuf 100
vlobias lobias_s 0 {vdd - 0.23}
rlobias lobias_s lobias 1k
iref 0 iref 50u
rref iref 0 1meg

* tail for nb, enable low, code 8
ven en 0 0
vhi hi_s 0 {vdd}
rt3 hi_s tail3 100
rt2 tail2 0 100
rt1 tail1 0 100
rt0 tail0 0 100
xtail tailout en tail3 tail2 tail1 tail0 iref nb nc vdd 0 vco_tail
rtailout vdd tailout 1k

* tank nodes at the supply, driven differentially through 50 Ohm a side
vtp tp_s 0 dc {vdd} ac 0.5
vtn tn_s 0 dc {vdd} ac 0.5 180
rtp tp_s tp 50
rtn tn_s tn 50

* quad gates, and 11 fF of replica gate with 10 fF of wire on each lo node
xbuf tp tn lop lon lobias vbbuf nb vdd 0 vco_buffer
xload lop lon vddq 0 mixer_quad
xwlop lop 0 cparasitic c=21f
xwlon lon 0 cparasitic c=21f

.control
ac lin 1 4.488g 4.488g
let gain = mag((v(lop) - v(lon)) / (v(tp) - v(tn)))
print gain
.endc

.end
