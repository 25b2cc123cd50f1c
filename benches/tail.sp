vco_tail output current at codes 0, 8 and 15 with EN high
* each copy has its own 50 uA reference, and its output is held at the pair's tail-node voltage

.param node=0.45

vdd vdd 0 {vdd}
von on_s 0 {vdd}
ron on_s on 100
roff off 0 100

iref0 0 iref0 50u
rref0 iref0 0 1meg
vout0 out0 0 {node}
xcode0 out0 on off off off off iref0 nb0 nc0 vdd 0 vco_tail

iref8 0 iref8 50u
rref8 iref8 0 1meg
vout8 out8 0 {node}
xcode8 out8 on on off off off iref8 nb8 nc8 vdd 0 vco_tail

iref15 0 iref15 50u
rref15 iref15 0 1meg
vout15 out15 0 {node}
xcode15 out15 on on on on on iref15 nb15 nc15 vdd 0 vco_tail

.control
op
let code8_ma = -i(vout8) * 1e3
let low_ratio = i(vout0) / i(vout8)
let high_ratio = i(vout15) / i(vout8)
print code8_ma low_ratio high_ratio
.endc

.end
