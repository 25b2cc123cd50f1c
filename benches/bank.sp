vco4488_bank switch Q and capacitance step at 4488 MHz

* references and codes behind 100 Ohm
vbsw vbsw_s 0 0.9
rbsw vbsw_s vbsw 100
von on_s 0 {vdd}
ron on_s on 100
roff off 0 100

* every bit on and every bit off, tank driven differentially through 50 Ohm a side
xon tpa tna on on on vbsw 0 vco4488_bank
vpa pa 0 dc {vdd} ac 0.5
vna na 0 dc {vdd} ac 0.5 180
rpa pa tpa 50
rna na tna 50

xoff tpb tnb off off off vbsw 0 vco4488_bank
vpb pb 0 dc {vdd} ac 0.5
vnb nb 0 dc {vdd} ac 0.5 180
rpb pb tpb 50
rnb nb tnb 50

.control
ac lin 1 4.488g 4.488g
let omega = 2 * pi * 4.488e9
let yon = (v(pa) - v(tpa)) / 50 / (v(tpa) - v(tna))
let yoff = (v(pb) - v(tpb)) / 50 / (v(tpb) - v(tnb))
let switch_q = imag(yon) / real(yon)
let side_on_pf = 2e12 * imag(yon) / omega
let side_off_pf = 2e12 * imag(yoff) / omega
let step_pf = (side_on_pf - side_off_pf) / 7
print switch_q side_on_pf side_off_pf step_pf
.endc

.end
