vco4488_core tank capacitance per side at 4488 MHz, VTUNE 0.6 V, pair at the code 8 tail current
* the tank nodes sit at VDD and are driven in antiphase, so each side's figure holds its
* capacitance to ground and twice its capacitance to the other side

.param tune=0.6

vdd vdd 0 {vdd}
vtune vtune_s 0 {tune}
rtune vtune_s vtune 50
vbvar vbvar_s 0 0.25
rbvar vbvar_s vbvar 100
vbsw vbsw_s 0 0.9
rbsw vbsw_s vbsw 100

vtp tp_s 0 dc {vdd} ac 0.5
rtp tp_s tp 10
vtn tn_s 0 dc {vdd} ac 0.5 180
rtn tn_s tn 10

* the tail's output at code 8
itail tail 0 3.6m

xcore tp tn tail vtune vbvar vbsw vdd 0 vco4488_core

.control
ac lin 1 4488meg 4488meg
let ytp = (v(tp_s) - v(tp)) / (10 * v(tp))
let ytn = (v(tn_s) - v(tn)) / (10 * v(tn))
let cside_ff = imag(ytp) / (2 * pi * 4488e6) * 1e15
let imbalance_ff = abs(imag(ytp) - imag(ytn)) / (2 * pi * 4488e6) * 1e15
print cside_ff imbalance_ff
.endc

.end
