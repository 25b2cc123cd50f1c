vco4488 pair start-up ratio at cap 4, tail 8, vtune 0.6 V
.param cap=4 tail=8 tune=0.6 idle=1 enable=1 seed=1m
.include benches/rig.sp
.include benches/codes.sp

* differential test current across the tank
iprobe xdut.tn xdut.tp dc 0 ac 1

.control
* the pair at balance with the tail on, where start-up begins
* the pair is found by its conductance, not by device name, so the bench reads an extracted core too
op
let tail_node_v = v(xdut.tailn)
print tail_node_v
ac lin 401 3.5g 5.5g
let yon = 1 / (v(xdut.tp) - v(xdut.tn))
set onplot = $curplot

* the same tank with the pair unbiased
alterparam idle = 0
alterparam enable = 0
reset
ac lin 401 3.5g 5.5g
let zoff = v(xdut.tp) - v(xdut.tn)
let peak = vecmax(mag(zoff))
let atpeak = mag(zoff) ge peak
let goff = vecmax(real(1 / zoff) * atpeak)
let gon = vecmax(real({$onplot}.yon) * atpeak) + vecmin(real({$onplot}.yon) * atpeak)
let rp_diff_ohm = 1 / goff
let pair_g_ms = (goff - gon) * 1e3
let startup_ratio = (goff - gon) / goff
print rp_diff_ohm pair_g_ms startup_ratio
.endc
.end
